* adc8 macro with supplies and references
.include ../top/adc8.sp
.include macro_supplies.sp

* Integrate with trapezoidal steps, KLU and a relative tolerance of 5e-3
* The clock edges and the logic's events set the step, and a ceiling above 8 ns saves no more. At tt the conversion
* deck takes 27% fewer time points at 5e-3 than at 2e-3, with the same codes and the active power within 0.0002 mW.
* The convergence check of each deck is in the README. model/decks/agreement.sp, which compares residues in
* millivolts, sets its own tolerance.
.options method=trap klu reltol=5e-3

xadc avdd 0 dvdd vin refh refl clk rst_n pd start dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready adc8
