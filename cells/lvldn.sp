* AVDD to DVDD level shifter
.subckt lvldn IN OUT DVDD VSS

* invert on DVDD with hv devices, which take the AVDD-level gate
xmh_n mid IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fully on at the AVDD-level input
xmh_p mid IN DVDD DVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide: only DVDD of gate drive at ss -40 C

* restore polarity on DVDD
xml_n OUT mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one logic input
xml_p OUT mid DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges

* wire loads
cw_mid mid VSS 3f $ wire load estimate
.ends lvldn
