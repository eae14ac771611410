* sequencer supply switch
.subckt logic_switch DVDD DVDD_CORE CORE_OFF VSS

* PMOS header, open while CORE_OFF is high
xm1 DVDD_CORE CORE_OFF DVDD DVDD sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ hv: 0.04 nA/um open at ff 105 C against 1 nA/um for lv at L 0.35u
xm2 DVDD_CORE CORE_OFF DVDD DVDD sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 1.9 uA/um at 50 mV with 1.08 V of gate drive at ss -40 C
xm3 DVDD_CORE CORE_OFF DVDD DVDD sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ eight units: about 330 Ohm closed at ss
xm4 DVDD_CORE CORE_OFF DVDD DVDD sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
xm5 DVDD_CORE CORE_OFF DVDD DVDD sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
xm6 DVDD_CORE CORE_OFF DVDD DVDD sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
xm7 DVDD_CORE CORE_OFF DVDD DVDD sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
xm8 DVDD_CORE CORE_OFF DVDD DVDD sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit

* decoupling of DVDD_CORE, behind the switch so that it leaks nothing in power-down
xc1 VSS DVDD_CORE VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 13 fF/um2: 1.3 pF a unit; eight took the clock-edge dip at ff from 270 mV to 105 mV, twelve to 80.9 mV
xc2 VSS DVDD_CORE VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ lv gate oxide for the most capacitance per area; its gate leakage flows only while powered
xc3 VSS DVDD_CORE VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
xc4 VSS DVDD_CORE VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
xc5 VSS DVDD_CORE VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
xc6 VSS DVDD_CORE VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
xc7 VSS DVDD_CORE VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
xc8 VSS DVDD_CORE VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
xc9 VSS DVDD_CORE VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
xc10 VSS DVDD_CORE VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
xc11 VSS DVDD_CORE VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
xc12 VSS DVDD_CORE VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit
.ends logic_switch
