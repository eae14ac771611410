* cmim_unit, extracted, 1.3 fF between its own plates
.subckt cmim_unit plate bottom
X0 plate bottom cap_cmim l=18.2u w=18.2u
Cw0 bottom plate 1.3e-15
Cw1 bottom untied_substrate 4.8e-15
Cw2 plate untied_substrate 2.5e-15
.ends cmim_unit
