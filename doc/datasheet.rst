adc8 datasheet
==============

adc8 is an 8-bit algorithmic analog-to-digital converter for housekeeping in a power-management chip, delivered as a hard macro on IHP SG13G2. It converts one sample in 32 cycles of a 4 MHz clock (125 kS/s) over an input range of 0.5 V to 2.5 V that the REFL and REFH pins set. The analog part runs on sg13_hv MOS from AVDD = 3.0 V to 3.6 V, the control logic runs on the kit's standard cells from DVDD = 1.08 V to 1.32 V, and the macro works from -40 C to 105 C. You power it down between bursts of conversions, and a conversion that you start 2 us after the release is correct.

Each bit is found by a negative-gain residue loop. A flip-around sample-and-hold holds the input, or the previous residue, while a comparator decides d = (V >= 1.5 V). A capacitive-feedback amplifier of gain -2 then forms the residue R = 1.5 V - 2 (V - VX), with VX = 1.0 V for d = 0 and 2.0 V for d = 1, and R becomes V for the next bit. The amplifier's offset enters each residue with alternating sign, so it does not accumulate, and the logic inverts every even bit to form the binary code.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 18 52

   * - Pin
     - Direction
     - Level
     - Function
   * - AVDD, VSS
     - supply
     - 3.0 V to 3.6 V, 0 V
     - analog supply and the one ground
   * - DVDD
     - supply
     - 1.08 V to 1.32 V
     - logic and level-shifter inputs
   * - VIN
     - analog in
     - 0.5 V to 2.5 V
     - input, tracked whenever the macro is idle
   * - REFH, REFL
     - analog in
     - 2.5 V, 0.5 V
     - reference levels that set the range
   * - CLK
     - in
     - DVDD
     - 4 MHz, must run during wake-up
   * - RST_N
     - in
     - DVDD
     - asynchronous reset, active low, which powers the macro down like PD
   * - PD
     - in
     - DVDD
     - power-down, active high, acts without the clock
   * - START
     - in
     - DVDD
     - sampled on the rising edge of CLK while READY is high; held high, conversions repeat every 32 clocks
   * - DOUT[7:0]
     - out
     - DVDD
     - binary code, valid with DONE, so read it while DONE is high, and 0 from PD or RST_N until the next result
   * - DONE
     - out
     - DVDD
     - one-clock pulse for each result, from R1 of bit 8
   * - READY
     - out
     - DVDD
     - high from the WAKE_CYCLES-th rising CLK edge after PD falls

WAKE_CYCLES counts the two synchroniser stages of the PD release and is 7 by default, so a START on the eighth edge, 2 us after a release that fell just after a CLK edge, is taken. Built with WAKE_CYCLES = 3, the macro takes a START 1 us after the release.

Conversion timing
-----------------

A bit takes four clocks. The logic changes the eleven phase lines on both clock edges, so the half-clock of 125 ns is the unit. Times count from the bit's first rising edge R0.

.. list-table::
   :header-rows: 1
   :widths: 8 8 28 24 32

   * - Edge
     - t (ns)
     - Sample-and-hold
     - Comparator
     - Amplifier
   * - R0
     - 0
     - p_hld off, p_trk and p_smp_res on (track R)
     -
     - p_amp off, holds R of the last bit
   * - F0
     - 125
     - p_trk off, the sample is taken
     - p_latch on, decides on B
     - bit 1 only: p_ref_lo of idle off
   * - R1
     - 250
     - p_smp_res off, p_hld on
     - the logic stores d, p_latch off
     - p_rst and p_top on, p_ref_hi or p_ref_lo on from d
   * - R2
     - 500
     -
     -
     - p_rst off, the charge is fixed
   * - F2
     - 625
     -
     -
     - p_ref off, p_amp on (amplify)
   * - F3
     - 875
     -
     -
     - p_top off, X is cut from 2C and R is held

Bit 1 samples VIN, which the sample-and-hold has tracked since R1 of the previous bit 8 or while idle. In idle the amplifier is held in reset with its far plate on VXL. Each line is the XOR of a rising-edge and a falling-edge flip-flop, so it moves at most once on each edge and without a glitch. DOUT updates at R1 of bit 8, with DONE.

Power-down and wake-up
----------------------

PD or RST_N powers the macro down at once, without the clock. The bias, the ladder and every amplifier are switched off, every switch line is forced low, and READY, DONE and DOUT are held at 0. The control logic is split in two. A small always-on slice holds the clock gate (the kit's sg13g2_lgcp_1), the two-stage synchroniser of the release and the clamps on every output. The conversion sequencer, with most of the flip-flops, sits behind a supply switch that opens while the macro is powered down, because its flip-flops alone would leak more than the power-down limit at the fast corner.

When PD falls, the supply switch closes at once. The first rising CLK edge releases pd_ana, so the analog blocks start together, and the second releases the sequencer from reset, a full clock after its supply has returned. The sample-and-hold then tracks VIN and the amplifier waits in reset until START is taken. An input that sits exactly on an internal code edge of the ideal transfer can convert to either neighbouring code.
Model, ENOB and linearity
-------------------------

The ENOB, DNL and INL come from a real-number SystemVerilog model of the converter (``model/adc8_model.sv``), because a 2048-point record is far too long for the transistors. The model runs the project's own control logic (``rtl/``) and computes each bit from the phase lines as the macro does:

- the sample-and-hold takes VCM + Vos,sh + Gsh (V - VCM) when S1 opens,
- the comparator decides on the sample against VCM plus its threshold offset,
- the amplifier forms R = VCM + Vos - G (V - VX) from the VX of the stored decision, slewing and then settling with one pole until S7 opens,
- the residue that the sample-and-hold takes next is R plus a static held-residue step, plus what is left after 125 ns of a share of the kick that the bottom plate of Cs gives RES at R0,
- the sampled noise of the sample-and-hold, of the amplifier's reset and of the held residue, and the comparator's input noise, are drawn from a seeded generator.

The ``model_enob`` bench measures every parameter at the corner under judgement before it runs the model. It runs, side by side, ``model/decks/sha_hold.sp`` on the fixture of ``sha_loop`` (S/H gain and offset from six held samples, three of VIN and three of RES), ``comp_offset`` (threshold), ``refbuf_offset`` (VXL, VXH and VCM from the ladder and both buffers), ``amp_gain`` on the extracted amplifier (gain and offset from the settled values of six steps, tau from the residue at 100 ns, 200 ns and 250 ns of amplify, slew from the steepest slope, the held-residue step and the kick share) and ``model/decks/noise.sp``. The noise figures are estimates from ``.noise`` runs with the switches held in their sampling state (integrated from 1 kHz to 10 GHz), because ngspice has no noise in transient. The amplifier's reset noise is referred to RES by the noise gain of 3, and the held-residue noise takes the same estimate, because the amplify configuration has no DC path at X for ``.noise``. The model then converts a 2048-point coherent sine at 0.98 V amplitude in bin 1021 (62.3 kHz) and a slow ramp of 8192 conversions from 0.49 V to 2.51 V. ``measure/spectrum.py`` gives SINAD and ENOB = (SINAD - 1.76)/6.02 from the sine, and ``measure/linearity.py`` gives DNL and INL from the histogram of the ramp, with INL against the end-point line.

The ``model_agreement`` bench checks the model's amplifier against the transistors. It runs one conversion of the whole macro at the corner, reads each bit's held sample, decision and amplify time, and RES 3 ns before S7 opens, gives the model each step, and prints the worst difference.
Control logic
-------------

The control logic is synthesisable SystemVerilog in ``rtl/``. ``adc_ctrl`` is the always-on slice and ``adc_sequencer`` the sequencer behind the supply switch. The whole-macro benches run it through d_cosim, compiled by Verilator, and the ``pd`` bench runs the synthesised netlist on the kit's cell SPICE. Three benches judge the logic on its own:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - What it runs
   * - ``logic_bench``
     - ``verify/logic_bench.sv`` in Verilator around the model with ideal blocks. It checks every line, pd_ana, READY, DONE and DOUT against the phase schedule in the middle of every half-clock, through idle, single and back-to-back conversions, START on each wake-up edge, PD and RST_N at ten points of a conversion with the clock running and stopped, and every code centre, both ends of the range and 200 seeded inputs against an ideal quantizer. It also checks that no two switches on the S/H bottom plate, or on the amplifier's far plate, are on in the same half-clock. It prints the number of failed checks.
   * - ``logic_reset``
     - ``verify/logic_reset.sv`` in Icarus. Four instances are reset by RST_N or by PD, with CLK stopped low or high, and every output bit that is X or Z while reset is held, after the release and over 12 clocks is counted.
   * - ``flow``
     - ``flow/run_flow.sh`` runs the kit's stock OpenROAD flow on ``adc_ctrl`` from RTL to detailed route, with the slow and fast Liberty corners, a 5% derate and the clock gate mapped onto sg13g2_lgcp_1, and reads the route violations and the worst setup and hold slack of both corners from the flow's reports (``flow/flow_report.py``).

Figures
-------

The table of every row with its figure, corner and source, the model's parameters at each corner and the curves (transfer with DNL and INL, the ENOB spectrum, the wake-up transient) are drawn from one full sign-off run by ``python3 doc/make_results.py RUN --rst`` and ``make plots RUN=...``. No full run of the present design has been made yet, so they are not in this datasheet. Single-bench runs at one corner gave a model ENOB of 7.94 bits at tt, 7.96 bits at ss and 7.93 bits at ff, and a model agreement within 1.5 mV to 2.4 mV at ss and ff, before the last change to the S/H.

.. image:: amp_layout.png
   :alt: amplifier layout
