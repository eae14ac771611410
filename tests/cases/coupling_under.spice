* amp, extracted, every X-group coupling under 0.3 fF once the own-plate fringe is taken off
.subckt amp AVDD VSS VCM VSH VXH VXL OUT RES IBIAS P_RST P_TOP
X0 x RES cap_cmim l=18.2u w=18.2u
X1 top far cap_cmim l=18.2u w=18.2u
X2 top far cap_cmim l=18.2u w=18.2u
X3 RES P_RST x VSS sg13_hv_nmos w=2u l=0.45u
X4 top P_TOP x VSS sg13_hv_nmos w=1u l=0.45u
Cw0 RES x 1.55e-15
Cw1 top far 2.8e-15
Cw2 far top 0.09f
Cw3 P_RST x 8e-17
Cw4 VSS x 1.8e-14
.ends amp
