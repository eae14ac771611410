* adc8 macro on logic cells with supplies and references
.include ../top/adc8_cells.sp
.include macro_supplies.sp

xadc avdd 0 dvdd vin refh refl clk rst_n pd start dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready adc8_cells
