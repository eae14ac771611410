* adc8 supplies, references and pin drivers

* supplies
* AVDD and the references rise in 200 ns with PD asserted, because the powered-down macro, with every
* capacitor plate between open switches, has no operating point that ngspice finds at full supply.
vavdd avdd 0 pwl(0 0 200n {vdd})
vdvdd dvdd 0 {dvdd}

* references through their pin resistance
vrefh refh_src 0 pwl(0 0 200n 2.5)
rrefh refh_src refh 10
vrefl refl_src 0 pwl(0 0 200n 0.5)
rrefl refl_src refl 10

* input through its source impedance
rvin vin_src vin 200

* logic inputs through their drivers
rclk clk_src clk 50
rrst rst_src rst_n 50
rpd pd_src pd 50
rstart start_src start 50
