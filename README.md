# adc8

adc8 is an 8-bit algorithmic analog-to-digital converter for housekeeping in a power-management chip, built as a hard macro on IHP SG13G2. It converts one sample in 32 cycles of a 4 MHz clock (125 kS/s) over an input range of 0.5 V to 2.5 V that two reference pins set. The analog part runs on sg13_hv MOS from 3.0 V to 3.6 V over -40 C to 105 C, and the control logic runs on the 1.2 V logic supply. The chip powers the macro down between bursts of conversions.

The converter uses a negative-gain residue loop. A flip-around sample-and-hold holds the input, or the previous residue, while a comparator decides d = (V >= 1.5 V). A capacitive-feedback amplifier of gain -2 then forms the residue R = 1.5 V - 2(V - VX), with VX = 1.0 V for d = 0 and 2.0 V for d = 1. R stays within 0.5 V to 2.5 V and becomes V for the next bit. The offset of the amplifier enters each residue once with alternating sign, so it does not accumulate, and the logic inverts every even bit to form the binary code.

```
        +---------------- RES (residue) ------------------+
        v                                                 |
 VIN -> sha --- VSH ----------------------------------> amp
        | B (bottom plate)                          ^     ^
        v                                       VXL |     | VXH
       comp <-- VCM                        refbuf_lo     refbuf_hi
        | d      ^                              ^         ^
        v        +---- ladder: REFL - 1.0 V - 1.5 V - 2.0 V - REFH
      lvldn
        v
     adc_ctrl -> lvlup x11 -> every switch, p_latch, pd_ana
        |                     bias -> 5 uA to sha, amp, comp and both buffers
        v
  DOUT[7:0], DONE, READY
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 3d51a2b on 2026-12-24, with an empty HOME, which ran `make test` (109 passed), `make coupling` (PASS), `signoff run signoff/adc.toml` (SIGNOFF OPEN: 34 of 38 spec items met, the four unmet items being the offset rows with mismatch listed in `signoff/pending`, and the three planted faults caught) and `signoff run signoff/amp.toml` (SIGNOFF PASS) in 26 minutes 47 seconds on 8 cores. The tables were written by `doc/make_results.py` from that run's `spec/values.csv` and run folders. Each corner column gives the least and greatest value printed at that corner, and the rows with mismatch give the mean minus and plus 3 sigma of 30 seeds. "On the extracted amp" means that the bench simulated the amplifier from its drawn layout and every other block from its schematic; the model rows name the source of their block parameters.

| row | figure | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| conversion | conversion.error_lsb | >= -1 and <= 1 LSB | -0.5 to 0 | -0.5 to 0 | -0.5 to 0 | met on the extracted amp |
| function_tt | function.error_lsb | >= -1 and <= 1 LSB | -0.4267 to 0.4267 |  |  | met on the extracted amp |
| wakeup | wakeup.error_lsb | >= -1 and <= 1 LSB | 0 | 0 | 0 | met on the extracted amp |
| wakeup_1us | wakeup_fast.error_lsb | >= -1 and <= 1 LSB | 0 | 0 | 0 | met on the extracted amp (stretch) |
| bias_startup | bias_startup.settle_us | <= 1 us | 0.29378 | 0.30922 | 0.28517 | met on the schematic |
| pd_current | pd.supply_ua | <= 1 uA |  |  | 0.4674 to 0.67827 | met on the extracted amp |
| active_power | conversion.active_mw | <= 1.6 mW | 1.4143 |  |  | met on the extracted amp |
| amp_gain | amp_gain.gain | >= 1.997 and <= 2.003 | 1.9992 to 1.9996 | 1.9991 to 1.9995 | 1.9993 to 1.9995 | met on the extracted amp |
| amp_gain_mismatch | amp_gain.gain | >= 1.994 and <= 2.006 | 1.9974 to 2.0018 |  |  | met on the extracted amp |
| amp_phase_margin | amp_loop.phase_margin_deg | >= 60 deg | 76.57 to 97.42 | 77.82 to 99.43 | 75.11 to 97.14 | met on the extracted amp |
| sha_phase_margin | sha_loop.phase_margin_deg | >= 60 deg | 65.28 to 80.67 | 66.98 to 82.04 | 62.99 to 79.07 | met on the schematic |
| refbuf_phase_margin | refbuf_loop.phase_margin_deg | >= 60 deg | 63.6 to 86.27 | 65.35 to 90.79 | 60.47 to 82.46 | met on the schematic |
| enob | model_enob.enob_bits | >= 7.3 bit | 7.945 | 7.9601 | 7.944 | met on the model, with block parameters from the extracted amp |
| enob_stretch | model_enob.enob_bits | >= 7.7 bit | 7.945 | 7.9601 | 7.944 | met on the model, with block parameters from the extracted amp (stretch) |
| model_agreement | model_agreement.residue_error_mv | >= -4 and <= 4 mV | 1.4543 | 1.2082 | 1.7853 | met on the model against the transistors, with the extracted amp |
| logic_bench | logic_bench.failures | <= 0 | 0 |  |  | met on the RTL and model in Verilator |
| logic_reset | logic_reset.unknown_outputs | <= 0 | 0 |  |  | met on the RTL in Icarus |
| flow_violations | flow.route_violations | <= 0 | 0 |  |  | met on the stock OpenROAD flow |
| flow_setup_slack | flow.setup_slack_ns | >= 0 ns | 8.5573 |  |  | met on the stock OpenROAD flow |
| flow_hold_slack | flow.hold_slack_ns | >= 0 ns | 0.1187 |  |  | met on the stock OpenROAD flow |
| wakeup_start | wakeup.first_sample_us | >= 1.75 and <= 2.15 us | 2.1232 | 2.1235 | 2.1231 | met on the extracted amp |
| wakeup_fast_start | wakeup_fast.first_sample_us | >= 0.75 and <= 1.15 us | 1.1232 | 1.1235 | 1.1231 | met on the extracted amp |
| pd_release_ready | pd.ready_us | >= 1.5 and <= 1.8 us |  |  | 1.5759 | met on the extracted amp |
| pd_release_idle | pd.idle_lines_wrong | >= 0 and <= 0 |  |  | 0 | met on the extracted amp |
| logic_switch_drop | pd.switch_drop_mv | <= 100 mV |  |  | 80.937 | met on the extracted amp |
| comp_decision | comp_check.decision_ns | <= 20 ns | 0.724 to 0.829 | 0.757 to 0.874 | 0.74 to 0.84 | met on the schematic |
| comp_offset | comp_check.offset_mv | >= -1 and <= 1 mV | -0.009657 | -0.009658 | -0.0096335 | met on the schematic |
| comp_kickback | comp_check.kickback_mv | <= 0.5 mV | 0.135 | 0.103 | 0.175 | met on the schematic |
| lvlup_delay | shifters.lvlup_delay_ns | <= 15 ns | 2.1252 | 2.5488 | 1.8859 | met on the schematic |
| lvldn_delay | shifters.lvldn_delay_ns | <= 10 ns | 1.1172 | 1.4246 | 0.97846 | met on the schematic |
| sha_hold_error | sha_loop.hold_error_mv | <= 0.7 mV | 0.3347 | 0.3461 | 0.33 | met on the schematic |
| sha_dc_gain_low | sha_loop.dc_gain_low_db | >= 70 dB | 74.893 | 74.064 | 73.977 | met on the schematic |
| sha_dc_gain_high | sha_loop.dc_gain_high_db | >= 70 dB | 72.763 | 72.84 | 73.805 | met on the schematic |
| amp_hold_step | amp_gain.hold_step_mv | >= -0.3 and <= 0.3 mV | -0.1 | 0.076 | -0.24 | met on the extracted amp |
| refbuf_settle | refbuf_loop.farplate_error_mv | <= 0.3 mV | 0.001 to 0.002 | 0 to 0.003 | 0.003 to 0.027 | met on the schematic |
| amp_offset | amp_offset.offset_mv | >= -0.7 and <= 0.7 mV | 0.0825 | 0.016 | 0.087 | met on the extracted amp |
| amp_offset_mismatch | amp_offset.offset_mv | >= -2 and <= 2 mV | -5.5341 to 5.7728 |  |  | unmet on the extracted amp |
| comp_offset_mismatch | comp_offset.offset_mv | >= -4 and <= 4 mV | -5.9001 to 7.3288 |  |  | unmet on the schematic |
| refbuf_lo_offset_mismatch | refbuf_offset.lo_offset_mv | >= -2 and <= 2 mV | -3.224 to 3.4693 |  |  | unmet on the schematic |
| refbuf_hi_offset_mismatch | refbuf_offset.hi_offset_mv | >= -2 and <= 2 mV | -6.3584 to 6.7722 |  |  | unmet on the schematic |

| model parameter | tt | ss | ff |
|---|---|---|---|
| vxl | 1.00054 | 1.00045 | 1.00069 |
| vxh | 1.99943 | 1.99947 | 1.99936 |
| vcm | 1.49999 | 1.49996 | 1.50001 |
| sha_gain | 0.999824 | 0.999837 | 0.99985 |
| sha_offset | 9.89566e-06 | 9.60683e-05 | -9.66007e-05 |
| comp_offset | -9.65697e-06 | -9.65805e-06 | -9.63346e-06 |
| amp_gain | 1.99943 | 1.99944 | 1.99938 |
| amp_offset | 0.00013052 | -1.05908e-05 | 0.000154981 |
| amp_tau | 16.5071 | 20.3294 | 16.29 |
| amp_slew | 0.039737 | 0.0272876 | 0.054303 |
| hold_step | -1.93167e-05 | 3.58e-05 | -0.000101667 |
| kick_share | 0 | 0 | 0 |
| sha_noise | 0.000252999 | 0.000222561 | 0.000291423 |
| amp_reset_noise | 0.000537999 | 0.000455718 | 0.000645387 |
| amp_noise | 0.000537999 | 0.000455718 | 0.000645387 |
| comp_noise | 0.000194452 | 0.000176037 | 0.000216415 |
| seed | 1 | 1 | 1 |

| bench | wall time at tt (s) |
|---|---|
| amp_gain | 57 |
| amp_loop | 136 |
| amp_offset | 16 |
| bias_startup | 3 |
| comp_check | 53 |
| conversion | 389 |
| flow | 92 |
| function | 977 |
| logic_bench | 20 |
| logic_reset | 0 |
| model_agreement | 204 |
| model_enob | 165 |
| refbuf_loop | 79 |
| sha_loop | 148 |
| shifters | 2 |
| wakeup | 131 |
| wakeup_fast | 134 |

The drawn amplifier on its own (`signoff run signoff/amp.toml`, DRC and LVS clean, the planted layout fault caught by LVS):

| row | figure | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| amp_gain_extracted | amp_gain.gain | >= 1.997 and <= 2.003 | 1.9992 to 1.9996 | 1.9991 to 1.9995 | 1.9993 to 1.9995 | met on the extracted amp |

The wall times are seconds from a deck or command to its last file in the same run, while the other corners and samples ran beside it on the 8 cores. A deck is one single-threaded ngspice; the two model benches run their block decks side by side, one thread each. The 30 mismatch samples are not included.

Note these limits of the figures:
- The control logic runs in d_cosim and draws no current in every macro bench except `pd`, so `active_mw` counts the analog part and the level shifters only. The `pd` bench runs the synthesised logic on the kit's cells behind its supply switch, at ff only.
- The four offset rows with mismatch are unmet and stand in `signoff/pending` with their attempts. The 30 seeds draw per device in netlist order, so a change to one cell can move another cell's figure: the G2A offset with mismatch read -4.47 mV to +4.65 mV at 3 sigma in the run of 8cc2c41, before the S7 dummies were resized and -5.53 mV to +5.77 mV in this run.
- `doc/crossings.rst` is from `make crossings` on commit 8cc2c41, before the S/H and the S7 dummies were changed, and is not regenerated here. The S/H and amplifier figures at the crossings after those changes come from single-bench runs, listed in `doc/failures.rst` ("S/H gain and hold error at the hot crossings", "Amplifier hold step at low supply when hot").
- The sign-off tool labels every figure of `signoff/adc.toml` "schematic" in `values.csv`, also where the bench simulated the extracted amplifier, so the status column above is taken from the netlists of each bench.

## Running it

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with its Verilator support (`ngspice vlnggen`), Verilator 5, Icarus Verilog, Yosys with its slang front end, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, KLayout, Magic and netgen, Python 3 with numpy and gdstk (gdstk is installed by `make layout` if missing, and matplotlib by `make plots`), and `signoff`, the sign-off command of the project. Only a `signoff run` that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

To convert one input at the typical corner (1.2345 V by default, or another with `VIN=`):

```
make convert VIN=1.2345
```

To run the tests:

```
make test
```

`make test` builds the control logic into two d_cosim libraries with Verilator (`build/cosim/wake7` and `build/cosim/wake3`), draws the amplifier into `build/layout/amp.gds`, runs the project's own rule scripts on it (`make rules`), installs pytest if it is missing, and runs `tests/`. `make coupling` extracts the drawn amplifier with `signoff extract` and bounds the coupling of its summing node. `make signoff` runs `signoff run signoff/adc.toml`, which simulates every bench at the tt, ss and ff corners of `signoff/adc.limits.toml` and judges each row. `signoff run signoff/amp.toml` judges the drawn amplifier (DRC, LVS, extraction and its gain row). `.ci/run` runs `make test`, `make coupling` and `signoff run` on every configuration in `signoff/` on a clean clone, and prints `signoff/pending`.

`make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (`crossings/crossings.toml`), outside CI, and writes `doc/crossings.rst`. `make plots RUN=FOLDER` redraws `doc/amp_layout.png`, and the datasheet's transfer, spectrum and wake-up plots from the sign-off run in FOLDER (`build/signoff/adc` by default).

## Pins and timing

The pin table, the conversion timing, the power-down and wake-up sequence and every figure with its corner and source are in the datasheet, `doc/datasheet.rst`.

## Blocks

Each block is one SPICE subcircuit in `cells/`, sized from the gm/ID and delay tables in `tables/` (written by `tables/make_tables.py` from the kit's models). `top/adc_core.sp` wires the blocks with eleven `lvlup` shifters and one `lvldn`, and `top/adc8.sp` adds the control logic of `rtl/adc_ctrl.sv` through d_cosim. Each logic output reaches its shifter through 3 kOhm, which stands for the drive of a standard cell. The blocks that are not drawn carry estimated wire loads as labelled capacitors.

| cell | contents |
|---|---|
| `sha` | folded-cascode OTA with an NMOS input pair at VCM, Cs = 1 pF, transmission gates S1 (top plate) with a dummy of each half, S2i (VIN), S2r (RES) and S3 (hold) |
| `amp` | folded-cascode OTA with gain-boosted cascodes, 2C/C from three 0.5 pF cap_cmim units with dummies, reset S4 and top-plate switch S7 each with a dummy of each half on the summing node, far-plate switches S5h, S5l and S6; drawn |
| `comp` | cascoded preamplifier with a decoupled cascode bias, regenerative latch and an SR latch that holds d |
| `ladder` | four rppd segments from REFL to REFH with power-down switches at both ends, VCM decoupled by cap_cmim |
| `refbuf_lo`, `refbuf_hi` | two-stage Miller unity followers with PMOS (1.0 V) and NMOS (2.0 V) input pairs |
| `bias` | NMOS beta multiplier with an rppd resistor, start-up and power-down switches, five 5 uA outputs |
| `lvlup`, `lvldn` | DVDD-to-AVDD shifter with both polarities, and the AVDD-to-DVDD shifter for d |

The amplifier, the S/H and both buffers bring their feedback loop out as two ports, the OTA output (OUT) and the feedback side (RES on `amp`, FB on the others). `adc_core` joins each pair, and the loop benches break the loop between them.

## Layout

`layout/amp.py` draws `amp` with gdstk from the kit's KLayout PCells, each drawn once by KLayout, and reads every device size from `cells/amp.sp`, so a resized device needs only a rebuild. The capacitor row is ordered D C1 F C2 D with the feedback unit F at the centre, and the two load-compensation units continue the row. The summing node x and the 2C top plates run on their own metal above the plates, shielded from RES, OUT and the far plate. The input pair is interdigitated with dummies, the switches sit beside the plates that they serve, and a substrate-tie ring and an N-well ring surround the block. Every port is labelled on metal in the top cell. The script writes only `build/layout/amp.gds`.

![amp layout](doc/amp_layout.png)

The layout is judged by `signoff/amp.toml` and by three scripts of the project:

| script | check |
|---|---|
| `layout/check_latchup.py` | every part of an N+ area outside an N-well lies within 20 um of a substrate tie (LU.b) |
| `layout/check_wide_spacing.py` | the space beside a wide line (0.22 um on Metal1 over 0.3 um, 0.24 um on Metal2 to Metal5 over 0.39 um, for a run above 1 um; 0.6 um where width and run pass 10 um; 5 um on TopMetal2 over 5 um and 50 um) |
| `layout/check_coupling.py` | every coupling from x and the 2C top plates to RES, OUT, the far plate, VSH, VXH, VXL and each switch line is at most 0.3 fF on the extraction, less the plate-edge fringe of the units whose two plates that pair is, measured on a lone unit in the same run |

## Control logic

The control logic is SystemVerilog in `rtl/`. `adc_ctrl` is a small always-on slice: the latch-based clock gate (`adc_clock_gate`, mapped onto the kit's sg13g2_lgcp_1 for synthesis by `rtl/sg13g2/adc_clock_gate.v`), the two-stage synchroniser of the PD release and an AND clamp on every output. `adc_sequencer` holds the rest, about 47 flip-flops, and sits behind a supply switch that opens while PD or RST_N is asserted, because its flip-flops would leak more than the power-down limit at the fast corner. The whole-macro decks run the logic in d_cosim. `logic_bench` (Verilator, around the model) and `logic_reset` (Icarus) test it on its own, and `flow/run_flow.sh` runs it through the kit's stock OpenROAD flow at the slow and fast corners with a 5% derate.

## Model

`model/adc8_model.sv` is a real-number model of the converter that runs the same RTL and computes each bit as the macro does, from block parameters that `model_enob` measures at the corner under judgement (`model/blocks.py` runs the block decks one after another with the corner's models and netlists). `model_enob` converts a 2048-point coherent sine near Nyquist and a slow ramp in Icarus and prints the ENOB, with the DNL and INL of the ramp in its log. `model_agreement` runs one transistor conversion and compares the model's residue with the transistors' at every step. Noise in the model is an estimate from `.noise` runs.

## Measurement

Every conversion is scored as code + 0.5 - x, with x = (VIN - REFL)/LSB taken at the moment that S1 actually opens (the last fall of P_TRK before P_SMPIN opens), so an ideal quantizer scores within half an LSB. `measure/codes.py` computes the score and `measure/conversion.py` reads the record that a deck writes and prints one `error_lsb` for each conversion. The wake-up decks also fail unless the first sample comes within one clock of 2 us (or 1 us) after the release and its START was taken by then.

Phase margins come from the loop itself. Each loop bench breaks the loop between the two loop ports with a series voltage source and, in a second AC run, a shunt current (Middlebrook's double injection), and `measure/loopgain.py` combines the two return ratios into the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) and prints the lowest margin over every unity crossing. `amp_loop` also prints the overshoot of an 8 mV step in the amplify configuration.

Block benches drive every switch line as the macro does, from a DVDD-level edge through 3 kOhm and `lvlup`, and lines that the macro moves on one clock edge share that edge. Offsets with mismatch use short benches of their own (`comp_offset`, `refbuf_offset`, `amp_offset`) over 30 fixed seeds, judged on the mean plus and minus 3 sigma.

The sign-off options add `rshunt=1e12`, a 1 TOhm conductance from every node to ground, because the floating plates of the powered-down macro leave ngspice without an operating point. It adds a few nanoamperes at most to any supply current.

## Documents

`doc/datasheet.rst` is the datasheet, with plots drawn by `doc/make_plots.py` from a sign-off run. `doc/design_review.rst` holds the review of the plan, each finding with the test or row that covers it. `doc/failures.rst` keeps the design failures met on the way, with their causes and fixes. `doc/crossings.rst` holds the results at the crossings of the ranges, written by `make crossings`.
