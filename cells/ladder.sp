* reference ladder
.subckt ladder AVDD VSS REFH REFL PD PD_B TAPL VCM TAPH

* disconnect both ends in power-down, each end about 17 Ohm
xsw_hi1 REFH PD top AVDD sg13_hv_pmos w=80u l=0.45u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u $ six units, 8.3 kOhm um each at Vsg 2.5 V
xsw_hi2 REFH PD top AVDD sg13_hv_pmos w=80u l=0.45u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u $ unit of the top switch
xsw_hi3 REFH PD top AVDD sg13_hv_pmos w=80u l=0.45u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u $ unit of the top switch
xsw_hi4 REFH PD top AVDD sg13_hv_pmos w=80u l=0.45u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u $ unit of the top switch
xsw_hi5 REFH PD top AVDD sg13_hv_pmos w=80u l=0.45u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u $ unit of the top switch
xsw_hi6 REFH PD top AVDD sg13_hv_pmos w=80u l=0.45u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u $ unit of the top switch
xsw_lo1 bot PD_B REFL VSS sg13_hv_nmos w=48u l=0.45u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u $ two units, 1.6 kOhm um each: matches the top
xsw_lo2 bot PD_B REFL VSS sg13_hv_nmos w=48u l=0.45u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u $ unit of the bottom switch

* four equal segments
* The large input pairs of comp and amp hang on VCM and draw charge from it after every step of B and RES. At 20 kOhm
* a segment VCM was still 2.9 mV off at F0 at tt, which the S/H took into its sample. At 10 kOhm it is within 0.4 mV at tt.
xr_1 bot TAPL VSS rppd w=2.83u l=107.25u b=0 $ 10 kOhm less the 20 Ohm of the switch, so TAPL sits at 1.0 V: 50 uA from REFH in all, the area of a 20 kOhm segment for the same tap matching
xr_2 TAPL VCM VSS rppd w=2.83u l=107.5u b=0 $ 10 kOhm
xr_3 VCM TAPH VSS rppd w=2.83u l=107.5u b=0 $ 10 kOhm
xr_4 TAPH top VSS rppd w=2.83u l=107.25u b=0 $ same as xr_1 at the top switch

* decouple VCM and the buffer taps
xc_vcm VCM VSS cap_cmim w=26u l=26u $ 1.02 pF: 10 kOhm source, 16 ns time constant with the gates on VCM
xc_tapl TAPL VSS cap_cmim w=36u l=36u $ 1.95 pF: takes the kick of the refbuf_lo pair's gate charge, 15 ns from 7.5 kOhm
xc_taph TAPH VSS cap_cmim w=36u l=36u $ 1.95 pF: the same for refbuf_hi

* wire loads
cw_tapl TAPL VSS 20f $ wire load estimate
cw_vcm VCM VSS 50f $ wire load estimate
cw_taph TAPH VSS 20f $ wire load estimate
.ends ladder
