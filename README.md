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

The figures below come from one run of `signoff run signoff/adc.toml`, made by `.ci/run` on a clean clone of commit 2c3fab7 on 2026-12-23, with the locked limits beside it, and every one of them is from the transistor schematics (no block is drawn yet). The table was written by `doc/make_results.py` from that run's `spec/values.csv`. Each corner column gives the least and greatest value printed at that corner. The run ended in `SIGNOFF OPEN`, because every row that fails, and every part that is not built yet (the model, the logic's own bench and flow, the layout and the planted faults), is listed in `signoff/pending`.

| row | figure | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| conversion | conversion.error_lsb | >= -1 and <= 1 LSB | -0.5 to 0 | -0.5 to 0 | -0.5 to 0 | met on the schematic |
| function_tt | function.error_lsb | >= -1 and <= 1 LSB | -0.4267 to 0.4267 |  |  | met on the schematic |
| wakeup | wakeup.error_lsb | >= -1 and <= 1 LSB | 0 | 0 | 0 | met on the schematic |
| wakeup_1us | wakeup_fast.error_lsb | >= -1 and <= 1 LSB | 0 | 0 | 0 | met on the schematic (stretch) |
| bias_startup | bias_startup.settle_us | <= 1 us | 0.29378 | 0.30922 | 0.28517 | met on the schematic |
| pd_current | pd.supply_ua | <= 1 uA |  |  | 0.05648 to 0.056775 | met on the schematic |
| active_power | conversion.active_mw | <= 1.6 mW | 1.2563 |  |  | met on the schematic |
| amp_gain | amp_gain.gain | >= 1.997 and <= 2.003 | 1.9997 to 1.9999 | 1.9994 to 1.9997 | 1.9998 to 1.9999 | met on the schematic |
| amp_gain_mismatch | amp_gain.gain | >= 1.994 and <= 2.006 | 1.9964 to 2.0032 |  |  | met on the schematic |
| amp_phase_margin | amp_loop.phase_margin_deg | >= 60 deg | 76.825 to 89.088 | 78.759 to 90.915 | 74.243 to 88.878 | met on the schematic |
| sha_phase_margin | sha_loop.phase_margin_deg | >= 60 deg | 79.096 to 84.393 | 78.691 to 84.006 | 79.56 to 84.82 | met on the schematic |
| refbuf_phase_margin | refbuf_loop.phase_margin_deg | >= 60 deg | 73.247 to 103.05 | 76.697 to 104.99 | 70.194 to 100.4 | met on the schematic |
| enob | model_enob.enob_bits | >= 7.3 bit |  |  |  | not built |
| enob_stretch | model_enob.enob_bits | >= 7.7 bit |  |  |  | not built (stretch) |
| model_agreement | model_agreement.residue_error_mv | >= -4 and <= 4 mV |  |  |  | not built |
| logic_bench | logic_bench.failures | <= 0 |  |  |  | not built |
| logic_reset | logic_reset.unknown_outputs | <= 0 |  |  |  | not built |
| flow_violations | flow.route_violations | <= 0 |  |  |  | not built |
| flow_setup_slack | flow.setup_slack_ns | >= 0 ns |  |  |  | not built |
| flow_hold_slack | flow.hold_slack_ns | >= 0 ns |  |  |  | not built |
| wakeup_start | wakeup.first_sample_us | >= 1.75 and <= 2.15 us | 2.1232 | 2.1235 | 2.1231 | met on the schematic |
| wakeup_fast_start | wakeup_fast.first_sample_us | >= 0.75 and <= 1.15 us | 1.1232 | 1.1235 | 1.1231 | met on the schematic |
| comp_decision | comp_check.decision_ns | <= 20 ns | 0.601 to 0.705 | 0.642 to 0.76 | 0.629 to 0.729 | met on the schematic |
| comp_offset | comp_check.offset_mv | >= -1 and <= 1 mV | 0.238 | 0.182 | 0.31 | met on the schematic |
| comp_kickback | comp_check.kickback_mv | <= 0.5 mV | 0.481 | 0.415 | 0.521 | unmet on the schematic |
| lvlup_delay | shifters.lvlup_delay_ns | <= 15 ns | 2.1252 | 2.5488 | 1.8859 | met on the schematic |
| lvldn_delay | shifters.lvldn_delay_ns | <= 10 ns | 1.1172 | 1.4246 | 0.97846 | met on the schematic |
| sha_hold_error | sha_loop.hold_error_mv | <= 0.7 mV | 0.3081 | 0.732 | 0.8964 | unmet on the schematic |
| sha_dc_gain_low | sha_loop.dc_gain_low_db | >= 70 dB | 71.499 | 71.832 | 63.87 | unmet on the schematic |
| sha_dc_gain_high | sha_loop.dc_gain_high_db | >= 70 dB | 72.613 | 69.839 | 73.805 | unmet on the schematic |
| amp_hold_step | amp_gain.hold_step_mv | >= -0.3 and <= 0.3 mV | -0.0647 | -1.7669 | 0.436 | unmet on the schematic |
| refbuf_settle | refbuf_loop.farplate_error_mv | <= 0.3 mV | 0.026 to 0.038 | 0.016 to 0.043 | 0.038 to 0.041 | met on the schematic |

| bench | run time at tt (s), one ngspice thread |
|---|---|
| amp_gain | 15 |
| amp_loop | 1 |
| bias_startup | 2 |
| comp_check | 229 |
| conversion | 220 |
| function | 519 |
| refbuf_loop | 12 |
| sha_loop | 46 |
| shifters | 2 |
| wakeup | 85 |
| wakeup_fast | 75 |

The run times are wall-clock seconds from a deck to its last log in the same run, each run being one single-threaded ngspice on its own core, so they stand for the CPU time of the bench at tt (the 30 mismatch samples of `amp_gain` are not included).

Note these limits of the figures:
- The control logic runs in d_cosim and draws no current, so `active_mw` and `supply_ua` count the analog part and the level shifters only.
- The amplify configuration of `amp_loop` reads 89 to 91 degrees, probably too high, because the resistance of S6 and S7 makes its feedback factor depend on frequency, which the loop-gain method assumes it does not.
- The block benches drive their blocks from bench sources in place of the neighbouring blocks, and `sha_loop` and `comp_check` drive switch lines and their complements through controlled sources with the pulse edges of the bench.

## Running it

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with its Verilator support (`ngspice vlnggen`), Verilator, Python 3 and `signoff`, the sign-off command of the project. Only a `signoff run` that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

To convert one input at the typical corner on transistors (1.2345 V by default, or another with `VIN=`):

```
make convert VIN=1.2345
```

To run the tests:

```
make test
```

`make test` builds the control logic into two d_cosim libraries with Verilator (`build/cosim/wake7` and `build/cosim/wake3`), installs pytest if it is missing, and runs `tests/`. `make signoff` runs `signoff run signoff/adc.toml`, which simulates every bench at the tt, ss and ff corners of `signoff/adc.limits.toml` and judges each row. `.ci/run` does both on a clean clone and prints `signoff/pending`.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| AVDD, VSS | supply | 3.0 V to 3.6 V, 0 V | analog supply and the one ground |
| DVDD | supply | 1.08 V to 1.32 V | logic and level-shifter inputs |
| VIN | analog in | 0.5 V to 2.5 V | input, tracked whenever idle |
| REFH, REFL | analog in | 2.5 V, 0.5 V | reference levels that set the range |
| CLK | in | DVDD | 4 MHz, must run during wake-up |
| RST_N | in | DVDD | asynchronous reset, active low; it powers the macro down like PD |
| PD | in | DVDD | power-down, active high, acts without the clock |
| START | in | DVDD | sampled on the rising edge of CLK while READY is high; held high, conversions repeat every 32 clocks |
| DOUT[7:0] | out | DVDD | binary code, valid with DONE |
| DONE | out | DVDD | one-clock pulse per result, from R1 of bit 8 |
| READY | out | DVDD | high from the WAKE_CYCLES-th rising CLK edge after PD falls |

WAKE_CYCLES counts the two synchroniser stages of the PD release and is 7 by default. READY is then high by the seventh edge, so a START on the eighth edge, 2 us after a PD release that fell just after a CLK edge, is taken. The `wakeup_fast` deck builds the logic with WAKE_CYCLES = 3 for the 1 us case. A latch-based clock gate at the CLK input stops the clock of every flip-flop while PD or RST_N is asserted.

## Conversion timing

A bit takes four clocks. The logic changes the eleven phase lines on both clock edges, so the half-clock of 125 ns is the unit. Times count from the bit's first rising edge R0.

| edge | t (ns) | sample-and-hold | comparator | amplifier |
|---|---|---|---|---|
| R0 | 0 | p_hld off, p_trk and p_smp_res on (track R) | | p_amp off, holds R of the last bit |
| F0 | 125 | p_trk off, the sample is taken | p_latch on, decides on B | bit 1 only: p_ref_lo of idle off |
| R1 | 250 | p_smp_res off, p_hld on | the logic stores d, p_latch off | p_rst and p_top on, p_ref_hi or p_ref_lo on from d |
| R2 | 500 | | | p_rst off, the charge is fixed |
| F2 | 625 | | | p_ref off, p_amp on (amplify) |
| F3 | 875 | | | p_top off, X is cut from 2C and R is held |

Bit 1 samples VIN, which the sample-and-hold has tracked since R1 of the previous bit 8 or while idle. In idle the amplifier is held in reset with its far plate on VXL. Each line is the XOR of a rising-edge and a falling-edge flip-flop, so it moves at most once on each edge and without a glitch. PD forces every line to its power-down state (switches open, pd_ana high) without the clock, and only the release is synchronised.

## Blocks

Each block is one SPICE subcircuit in `cells/`, sized from the gm/ID and delay tables in `tables/` (written by `tables/make_tables.py` from the kit's models). `top/adc_core.sp` wires the blocks with eleven `lvlup` shifters and one `lvldn`, and `top/adc8.sp` adds the control logic of `rtl/adc_ctrl.sv` through d_cosim. Each logic output reaches its shifter through 3 kOhm, which stands for the drive of a standard cell. Wire loads are estimated as labelled capacitors inside each cell until it is drawn.

| cell | contents |
|---|---|
| `sha` | folded-cascode OTA with an NMOS input pair at VCM, Cs = 1 pF, transmission gates S1 (top plate), S2i (VIN), S2r (RES) and S3 (hold) |
| `amp` | folded-cascode OTA with gain-boosted cascodes, 2C/C from three 0.5 pF cap_cmim units with dummies, reset S4, top-plate switch S7, far-plate switches S5h, S5l and S6 |
| `comp` | cascoded preamplifier, regenerative latch and an SR latch that holds d |
| `ladder` | four rppd segments from REFL to REFH with power-down switches at both ends, VCM decoupled by cap_cmim |
| `refbuf_lo`, `refbuf_hi` | two-stage Miller unity followers with PMOS (1.0 V) and NMOS (2.0 V) input pairs |
| `bias` | NMOS beta multiplier with an rppd resistor, start-up and power-down switches, five 5 uA outputs |
| `lvlup`, `lvldn` | DVDD-to-AVDD shifter with both polarities, and the AVDD-to-DVDD shifter for d |

## Measurement

Every conversion is scored as code + 0.5 - x, with x = (VIN - REFL)/LSB taken at the moment that S1 actually opens (the last fall of P_TRK before P_SMPIN opens), so an ideal quantizer scores within half an LSB. `measure/codes.py` computes the score and `measure/conversion.py` reads the record that a deck writes and prints one `error_lsb` for each conversion. The wake-up decks also fail unless the first sample comes within one clock of 2 us (or 1 us) after the release and its START was taken by then.

The sign-off options add `rshunt=1e12`, a 1 TOhm conductance from every node to ground, because the floating plates of the powered-down macro leave ngspice without an operating point. It adds a few nanoamperes at most to any supply current.

## Documents

`doc/design_review.rst` holds the review of the plan, each finding with the test or row that covers it. `doc/failures.rst` keeps the design failures met on the way, with their causes and fixes.
