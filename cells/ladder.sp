* reference ladder
.subckt ladder AVDD VSS REFH REFL PD PD_B TAPL VCM TAPH

* disconnect both ends in power-down, each end about 34 Ohm
xsw_hi1 REFH PD top AVDD sg13_hv_pmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ six units, 8.3 kOhm um each at Vsg 2.5 V
xsw_hi2 REFH PD top AVDD sg13_hv_pmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ unit of the top switch
xsw_hi3 REFH PD top AVDD sg13_hv_pmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ unit of the top switch
xsw_hi4 REFH PD top AVDD sg13_hv_pmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ unit of the top switch
xsw_hi5 REFH PD top AVDD sg13_hv_pmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ unit of the top switch
xsw_hi6 REFH PD top AVDD sg13_hv_pmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ unit of the top switch
xsw_lo1 bot PD_B REFL VSS sg13_hv_nmos w=24u l=0.45u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ two units, 1.6 kOhm um each: matches the top
xsw_lo2 bot PD_B REFL VSS sg13_hv_nmos w=24u l=0.45u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ unit of the bottom switch

* four equal segments
xr_1 bot TAPL VSS rppd w=2u l=152u b=0 $ 20 kOhm: 25 uA from REFH in all
xr_2 TAPL VCM VSS rppd w=2u l=152u b=0 $ 20 kOhm
xr_3 VCM TAPH VSS rppd w=2u l=152u b=0 $ 20 kOhm
xr_4 TAPH top VSS rppd w=2u l=152u b=0 $ 20 kOhm

* decouple VCM and the buffer taps
xc_vcm VCM VSS cap_cmim w=26u l=26u $ 1.02 pF: 20 kOhm source, 20 ns time constant
xc_tapl TAPL VSS cap_cmim w=36u l=36u $ 1.95 pF: takes the kick of the refbuf_lo pair's gate charge, 29 ns from 15 kOhm
xc_taph TAPH VSS cap_cmim w=36u l=36u $ 1.95 pF: the same for refbuf_hi

* wire loads
cw_tapl TAPL VSS 20f $ wire load estimate
cw_vcm VCM VSS 50f $ wire load estimate
cw_taph TAPH VSS 20f $ wire load estimate
.ends ladder
