* DVDD to AVDD level shifter
.subckt lvlup IN OUT OUT_B DVDD AVDD VSS

* invert the input on DVDD
xmi_n in_b IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one 4u hv gate in under 0.2 ns
xmi_p in_b IN DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges

* cross-coupled latch
xmn_a lat_b IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 31 uA/um gated at DVDD 1.08 V: 127 uA at ss
xmn_b lat in_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as mn_a
xmp_a lat_b lat AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, about 10 uA: the pull-down wins by ten
xmp_b lat lat_b AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as mp_a

* buffer OUT from lat
xmb1_n buf lat VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load on the latch node
xmb1_p buf lat AVDD AVDD sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ 2.5 times the NMOS
xmb2_n OUT buf VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.6 ns into 200 fF at ss
xmb2_p OUT buf AVDD AVDD sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2.5 times the NMOS

* buffer OUT_B from lat_b
xmc1_n buf_b lat_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load on the latch node
xmc1_p buf_b lat_b AVDD AVDD sg13_hv_pmos w=1.25u l=0.45u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ 2.5 times the NMOS
xmc2_n OUT_B buf_b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.6 ns into 200 fF at ss
xmc2_p OUT_B buf_b AVDD AVDD sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2.5 times the NMOS

* wire loads
cw_lat lat VSS 5f $ wire load estimate
cw_lat_b lat_b VSS 5f $ wire load estimate
.ends lvlup
