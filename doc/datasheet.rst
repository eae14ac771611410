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
     - reference levels that set the range. Each carries the ladder's 50 uA while the macro is awake. The figures were measured with 10 Ohm in series.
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

Drive VIN from a low impedance (the conversion figures were measured through 200 Ohm). At the start of each track phase the 1 pF sampling capacitor, still charged to the last residue, is connected to VIN and must be recharged within 875 ns, so a high-impedance divider needs a capacitor at the pin or a buffer.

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

Bring DVDD up no later than AVDD and keep it up while AVDD is up. The level shifters hold the switches open and the blocks powered down only while DVDD is present, so with AVDD alone the macro draws far more than its power-down current and loads VIN.

When PD falls, the supply switch closes at once. The first rising CLK edge releases pd_ana, so the analog blocks start together, and the second releases the sequencer from reset, a full clock after its supply has returned. The sample-and-hold then tracks VIN and the amplifier waits in reset until START is taken. An input that sits exactly on an internal code edge of the ideal transfer can convert to either neighbouring code.

Model, ENOB and linearity
-------------------------

The ENOB, DNL and INL come from a real-number SystemVerilog model of the converter (``model/adc8_model.sv``), because a 2048-point record is far too long for the transistors. The model runs the project's own control logic (``rtl/``) and computes each bit from the phase lines as the macro does:

- the sample-and-hold takes VCM + Vos,sh + Gsh (V - VCM) when S1 opens,
- the comparator decides on the sample against VCM plus its threshold offset,
- the amplifier forms R = VCM + Vos - G (V - VX) from the VX of the stored decision, slewing and then settling with one pole until S7 opens,
- the residue that the sample-and-hold takes next is R plus a static held-residue step, plus what is left after 125 ns of a share of the kick that the bottom plate of Cs gives RES at R0,
- the sampled noise of the sample-and-hold, of the amplifier's reset and of the held residue, and the comparator's input noise, are drawn from a seeded generator.

The ``model_enob`` bench measures every parameter at the corner under judgement before it runs the model. It runs, one after another, ``model/decks/sha_hold.sp`` on the fixture of ``sha_loop`` (S/H gain and offset from six held samples, three of VIN and three of RES), ``comp_offset`` (threshold), ``refbuf_offset`` (VXL, VXH and VCM from the ladder and both buffers), ``amp_gain`` on the extracted amplifier (gain and offset from the settled values of six steps, tau from the residue at 100 ns, 200 ns and 250 ns of amplify, slew from the steepest slope, the held-residue step and the kick share) and ``model/decks/noise.sp``. The noise figures are estimates from ``.noise`` runs with the switches held in their sampling state (integrated from 1 kHz to 10 GHz), because ngspice has no noise in transient. The amplifier's reset noise is referred to RES by the noise gain of 3, and the held-residue noise takes the same estimate, because the amplify configuration has no DC path at X for ``.noise``. The model then converts a 2048-point coherent sine at 0.98 V amplitude in bin 1021 (62.3 kHz) and a slow ramp of 8192 conversions from 0.49 V to 2.51 V. ``measure/spectrum.py`` gives SINAD and ENOB = (SINAD - 1.76)/6.02 from the sine, and ``measure/linearity.py`` gives DNL and INL from the histogram of the ramp, with INL against the end-point line.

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

Every figure and curve in this section comes from one run of ``.ci/run`` on a clean clone of commit b97aa53 on 2026-12-25 (``signoff run signoff/adc.toml``: SIGNOFF OPEN, 41 of 43 spec items met, the two unmet items being the buffer offset rows with mismatch listed in ``signoff/pending``, and all three planted faults of this configuration caught; ``signoff run signoff/amp.toml``: SIGNOFF PASS; ``make mismatch`` on the sign-off run). The tables were written by ``python3 doc/make_results.py RUN --rst`` from that run's ``spec/values.csv`` and run folders, and the curves by ``make plots RUN=...`` (``doc/make_plots.py``) from the same run's folders at tt. Each corner column gives the least and greatest value printed at that corner. The offsets are untrimmed, and the rows with mismatch give the mean minus and plus 3 sigma of 30 fixed seeds at tt. The status names the source of each figure: the schematic, the extracted amplifier (with every other block from its schematic), the real-number model with parameters measured at the corner, or a logic tool.

The converter, ``signoff run signoff/adc.toml``:

.. csv-table::
   :header: "row", "figure", "limit", "tt", "ss", "ff", "status"

   "conversion", "conversion.error_lsb", ">= -1 and <= 1 LSB", "-0.5 to 0", "-0.5 to 0", "0 to 0.5", "met on the extracted amp"
   "function_tt", "function.error_lsb", ">= -1 and <= 1 LSB", "-0.4269 to 0.4269", "", "", "met on the extracted amp"
   "wakeup", "wakeup.error_lsb", ">= -1 and <= 1 LSB", "0", "0", "0", "met on the extracted amp"
   "wakeup_1us", "wakeup_fast.error_lsb", ">= -1 and <= 1 LSB", "0", "0", "0", "met on the extracted amp (stretch)"
   "bias_startup", "bias_startup.settle_us", "<= 1 us", "0.29378", "0.30922", "0.28517", "met on the schematic"
   "pd_current", "pd.supply_ua", "<= 1 uA", "", "", "0.45996 to 0.67856", "met on the extracted amp"
   "active_power", "conversion.active_mw", "<= 1.6 mW", "1.582", "", "", "met on the extracted amp"
   "amp_gain", "amp_gain.gain", ">= 1.997 and <= 2.003", "1.9994 to 1.9997", "1.9994 to 1.9997", "1.9994 to 1.9996", "met on the extracted amp"
   "amp_gain_mismatch", "amp_gain.gain", ">= 1.994 and <= 2.006", "1.9952 to 2.0016", "", "", "met on the extracted amp"
   "amp_phase_margin", "amp_loop.phase_margin_deg", ">= 60 deg", "65.18 to 91.96", "66.74 to 94.27", "63.78 to 90.91", "met on the extracted amp"
   "sha_phase_margin", "sha_loop.phase_margin_deg", ">= 60 deg", "68.52 to 79.81", "69.57 to 80.85", "66.37 to 78.46", "met on the schematic"
   "refbuf_phase_margin", "refbuf_loop.phase_margin_deg", ">= 60 deg", "68.71 to 96.2", "73.07 to 90.25", "64.97 to 97.17", "met on the schematic"
   "enob", "model_enob.enob_bits", ">= 7.3 bit", "7.9408", "7.9586", "7.9309", "met on the model, with block parameters from the extracted amp"
   "enob_stretch", "model_enob.enob_bits", ">= 7.7 bit", "7.9408", "7.9586", "7.9309", "met on the model, with block parameters from the extracted amp (stretch)"
   "model_agreement", "model_agreement.residue_error_mv", ">= -4 and <= 4 mV", "1.5351", "1.1497", "1.7608", "met on the model against the transistors, with the extracted amp"
   "logic_bench", "logic_bench.failures", "<= 0", "0", "", "", "met on the RTL and model in Verilator"
   "logic_reset", "logic_reset.unknown_outputs", "<= 0", "0", "", "", "met on the RTL in Icarus"
   "flow_violations", "flow.route_violations", "<= 0", "0", "", "", "met on the stock OpenROAD flow"
   "flow_setup_slack", "flow.setup_slack_ns", ">= 0 ns", "8.5573", "", "", "met on the stock OpenROAD flow"
   "flow_hold_slack", "flow.hold_slack_ns", ">= 0 ns", "0.1187", "", "", "met on the stock OpenROAD flow"
   "wakeup_start", "wakeup.first_sample_us", ">= 1.75 and <= 2.15 us", "2.1232", "2.1235", "2.1231", "met on the extracted amp"
   "wakeup_fast_start", "wakeup_fast.first_sample_us", ">= 0.75 and <= 1.15 us", "1.1232", "1.1235", "1.1231", "met on the extracted amp"
   "pd_release_ready", "pd_release.ready_us", ">= 1.5 and <= 1.8 us", "", "", "1.5759", "met on the schematic"
   "pd_release_idle", "pd_release.idle_lines_wrong", ">= 0 and <= 0", "", "", "0", "met on the schematic"
   "logic_switch_drop", "pd_release.switch_drop_mv", "<= 100 mV", "", "", "81.352", "met on the schematic"
   "comp_decision", "comp_check.decision_ns", "<= 20 ns", "5.8225 to 5.9502", "5.2516 to 5.361", "6.8273 to 6.9682", "met on the schematic"
   "comp_offset", "comp_check.offset_mv", ">= -1 and <= 1 mV", "0.011993", "0.01199", "0.012016", "met on the schematic"
   "comp_kickback", "comp_check.kickback_mv", "<= 0.5 mV", "0.229", "0.201", "0.27", "met on the schematic"
   "lvlup_delay", "shifters.lvlup_delay_ns", "<= 15 ns", "2.1252", "2.5488", "1.8859", "met on the schematic"
   "lvldn_delay", "shifters.lvldn_delay_ns", "<= 10 ns", "1.1172", "1.4246", "0.97846", "met on the schematic"
   "sha_hold_error", "sha_loop.hold_error_mv", "<= 0.7 mV", "0.514", "0.479", "0.482", "met on the schematic"
   "sha_dc_gain_low", "sha_loop.dc_gain_low_db", ">= 70 dB", "74.752", "74.003", "73.858", "met on the schematic"
   "sha_dc_gain_high", "sha_loop.dc_gain_high_db", ">= 70 dB", "74.116", "72.933", "75.795", "met on the schematic"
   "amp_hold_step", "amp_gain.hold_step_mv", ">= -0.3 and <= 0.3 mV", "0.1438", "0.13", "0.197", "met on the extracted amp"
   "refbuf_settle", "refbuf_loop.farplate_error_mv", "<= 0.3 mV", "0.1073 to 0.114", "0.0964 to 0.16", "0.135 to 0.141", "met on the schematic"
   "refbuf_slew", "refbuf_loop.slew_v_per_us", ">= 15 V/us", "136.95 to 162.94", "114.35 to 141.5", "151.36 to 178.28", "met on the schematic"
   "amp_offset", "amp_offset.offset_mv", ">= -0.7 and <= 0.7 mV", "-0.0815", "-0.026", "-0.187", "met on the extracted amp"
   "amp_offset_mismatch", "amp_offset.offset_mv", ">= -2 and <= 2 mV", "-1.5711 to 1.3317", "", "", "met on the extracted amp"
   "comp_offset_mismatch", "comp_offset.offset_mv", ">= -4 and <= 4 mV", "-2.0492 to 2.3388", "", "", "met on the schematic"
   "refbuf_lo_offset_mismatch", "refbuf_offset.lo_offset_mv", ">= -2 and <= 2 mV", "-2.7041 to 2.0417", "", "", "unmet on the schematic"
   "refbuf_hi_offset_mismatch", "refbuf_offset.hi_offset_mv", ">= -2 and <= 2 mV", "-2.3748 to 3.1409", "", "", "unmet on the schematic"
   "sha_offset_mismatch", "sha_offset.offset_mv", ">= -3.9 and <= 3.9 mV", "-0.011682 to 0.13913", "", "", "met on the schematic"
   "ladder_tap_lo_mismatch", "refbuf_offset.tap_lo_error_mv", ">= -2 and <= 2 mV", "-1.4571 to 1.4284", "", "", "met on the schematic"
   "ladder_tap_mid_mismatch", "refbuf_offset.tap_mid_error_mv", ">= -2 and <= 2 mV", "-1.2943 to 1.2986", "", "", "met on the schematic"
   "ladder_tap_hi_mismatch", "refbuf_offset.tap_hi_error_mv", ">= -2 and <= 2 mV", "-1.0776 to 0.97453", "", "", "met on the schematic"

The drawn amplifier on its own, ``signoff run signoff/amp.toml``:

.. csv-table::
   :header: "row", "figure", "limit", "tt", "ss", "ff", "status"

   "amp_gain_extracted", "amp_gain.gain", ">= 1.997 and <= 2.003", "1.9994 to 1.9997", "1.9994 to 1.9997", "1.9994 to 1.9996", "met on the extracted amp"

The model's parameters, as ``model_enob`` measured them at each corner (levels, offsets and noise in volts, amp_tau in ns, amp_slew in V/ns, gains and kick_share as ratios; the noise figures are rms estimates from ``.noise`` runs):

.. csv-table::
   :header: "model parameter", "tt", "ss", "ff"

   "vxl", "0.999977", "0.999896", "1.00008"
   "vxh", "1.99998", "2", "1.99994"
   "vcm", "1.49999", "1.49996", "1.50001"
   "sha_gain", "0.999736", "0.999965", "0.999726"
   "sha_offset", "1.21092e-05", "0.000179071", "-8.24426e-05"
   "comp_offset", "1.19927e-05", "1.19903e-05", "1.20163e-05"
   "amp_gain", "1.99952", "1.99955", "1.99948"
   "amp_offset", "-0.000182449", "-7.794e-05", "-0.000383833"
   "amp_tau", "20.0946", "16.786", "0"
   "amp_slew", "0.040134", "0.0282562", "1"
   "hold_step", "5.11833e-05", "7.665e-05", "5.81667e-05"
   "kick_share", "0", "0", "0"
   "sha_noise", "0.000253071", "0.000222623", "0.000291508"
   "amp_reset_noise", "0.000414405", "0.000351507", "0.000497751"
   "amp_noise", "0.000414405", "0.000351507", "0.000497751"
   "comp_noise", "0.000126145", "0.000113985", "0.000139898"
   "seed", "1", "1", "1"

Accuracy over mismatch
~~~~~~~~~~~~~~~~~~~~~~

The static accuracy of a die over mismatch, untrimmed, from ``make mismatch`` (``model/mismatch.py``) in the run above. Each block's 30 seeds at tt give a mean and a sigma. The seeds of ``amp_gain_mismatch`` come from ``spec/values.csv``, and those of the rows judged on 3 sigma, of which ``values.csv`` holds only the statistic, from each sample's run log (``signoff/pending``, ``mismatch_seeds``). 1,000 dies are drawn with independent normal draws from seed 20261224, and each converts a ramp of 4,137 points (16 a code) from 0.49 V to 2.51 V through the real-number model, with the typical corner's other parameters and no noise. The offset is the first code edge against 0.5 V + 1 LSB, the gain error the span from the first to the last edge against 254 LSB, and DNL and INL the worst over the codes, against the line through the first and last edges.

.. csv-table::
   :header: "block value", "row (bench figure)", "mean", "sigma"

   "comparator threshold", "comp_offset_mismatch (comp_offset.offset_mv)", "+0.145 mV", "0.731 mV"
   "VXL against its tap", "refbuf_lo_offset_mismatch (refbuf_offset.lo_offset_mv)", "-0.331 mV", "0.791 mV"
   "VXH against its tap", "refbuf_hi_offset_mismatch (refbuf_offset.hi_offset_mv)", "+0.383 mV", "0.919 mV"
   "tap at 1.0 V", "ladder_tap_lo_mismatch (refbuf_offset.tap_lo_error_mv)", "-0.014 mV", "0.481 mV"
   "tap at 1.5 V (VCM)", "ladder_tap_mid_mismatch (refbuf_offset.tap_mid_error_mv)", "+0.002 mV", "0.432 mV"
   "tap at 2.0 V", "ladder_tap_hi_mismatch (refbuf_offset.tap_hi_error_mv)", "-0.052 mV", "0.342 mV"
   "G2A offset, referred to the input", "amp_offset_mismatch (amp_offset.offset_mv)", "-0.120 mV", "0.484 mV"
   "G2A gain", "amp_gain_mismatch (amp_gain.gain)", "1.9994", "0.0014"
   "S/H offset", "sha_offset_mismatch (sha_offset.offset_mv)", "+0.064 mV", "0.025 mV"

.. csv-table::
   :header: "figure over 1,000 dies", "mean - 3 sigma", "mean + 3 sigma", "worst die"

   "offset", "-0.773 LSB", "+0.431 LSB", "-0.780 LSB"
   "gain error", "-0.766 LSB", "+1.511 LSB", "+1.435 LSB"
   "DNL", "-0.641 LSB", "+0.362 LSB", "-0.565 LSB"
   "INL", "-0.456 LSB", "+0.515 LSB", "+0.437 LSB"

No die of the 1,000 misses a code. The aim of a DNL within 0.5 LSB at 3 sigma is not reached: the lower bound is -0.641 LSB. The comparator sigma of 0.73 mV is within the 0.8 mV that the aim needs, but the G2A gain sigma of 0.07% is above 0.05%, and the buffer offset rows stand in ``signoff/pending`` at -2.70 mV to +2.04 mV (VXL) and -2.37 mV to +3.14 mV (VXH) at 3 sigma. The run of 22ca117, with the first comparator, G2A and buffers, gave DNL -1.316 LSB to +0.986 LSB with 12 dies missing a code.

Transfer of the model at tt, from the 8192-conversion ramp of ``model_enob``: worst DNL +0.136 LSB and worst INL +0.130 LSB against the end-point line (at ss +0.104 LSB and +0.096 LSB, at ff +0.136 LSB and -0.129 LSB). Drawn by ``doc/make_plots.py`` from ``spec/model_enob/tt/ramp_codes.txt`` of the run above.

.. image:: transfer.png
   :alt: model transfer with DNL and INL at tt

Spectrum of the 2048-point ENOB record of the model at tt, a 0.98 V sine in bin 1021: SINAD 49.56 dB, 7.941 bits (7.959 bits at ss, 7.931 bits at ff). Drawn by ``doc/make_plots.py`` from ``spec/model_enob/tt/sine_codes.txt`` of the run above.

.. image:: spectrum.png
   :alt: spectrum of the ENOB record at tt

Wake-up on transistors at tt (``wakeup`` bench, extracted amplifier): PD is high from the start of the deck and falls at 1.13 us, START is held high, and the first conversion (VIN = 2.30078125 V) starts when READY rises, 2 us after the release. VXH and the S/H output run up towards AVDD in the one clock in which the bias is on and every switch is still open (row DR20 of the design review), and settle long before the first sample. The AVDD current shows the inrush at the release and the switching of each half-clock. The macro decks integrate with trapezoidal steps, which ring in the supply current from one time point to the next for about 100 ns after some of the edges (the thick bars); the ringing straddles the true current, and the ``active_power`` row takes the mean over whole conversions. Drawn by ``doc/make_plots.py`` from ``spec/wakeup/tt/wakeup_analog.txt`` of the run above.

.. image:: wakeup.png
   :alt: wake-up transient at tt

The sequencer's supply switch is eight 10u/0.45u sg13_hv PMOS with 15.6 pF of decoupling behind it. In the run above, its rail dips at most 81.4 mV below DVDD at the clock edges of a conversion at ff (``logic_switch_drop``, ``pd_release`` bench), and READY rises 1.58 us after the release.

The amplifier's layout (``make plots``, from ``layout/plot_layout.py`` on the GDS that ``make layout`` draws):

.. image:: amp_layout.png
   :alt: amplifier layout
