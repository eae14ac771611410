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

The figures below come from one run of `.ci/run` on a clean clone of commit b97aa53 on 2026-12-25, with an empty HOME, which ran `make test` (125 passed), `make coupling` (PASS), `signoff run signoff/adc.toml` (SIGNOFF OPEN: 41 of 43 spec items met, the two unmet items being the buffer offset rows with mismatch listed in `signoff/pending`, and the three planted faults caught), `signoff run signoff/amp.toml` (SIGNOFF PASS) and `make mismatch`, in 34 minutes 5 seconds on 8 virtual cores (section "Continuous integration"). The tables were written by `doc/make_results.py` from that run's `spec/values.csv` and run folders. Each corner column gives the least and greatest value printed at that corner, and the rows with mismatch give the mean minus and plus 3 sigma of 30 seeds. "On the extracted amp" means that the bench simulated the amplifier from its drawn layout and every other block from its schematic; the model rows name the source of their block parameters.

| row | figure | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| conversion | conversion.error_lsb | >= -1 and <= 1 LSB | -0.5 to 0 | -0.5 to 0 | 0 to 0.5 | met on the extracted amp |
| function_tt | function.error_lsb | >= -1 and <= 1 LSB | -0.4269 to 0.4269 |  |  | met on the extracted amp |
| wakeup | wakeup.error_lsb | >= -1 and <= 1 LSB | 0 | 0 | 0 | met on the extracted amp |
| wakeup_1us | wakeup_fast.error_lsb | >= -1 and <= 1 LSB | 0 | 0 | 0 | met on the extracted amp (stretch) |
| bias_startup | bias_startup.settle_us | <= 1 us | 0.29378 | 0.30922 | 0.28517 | met on the schematic |
| pd_current | pd.supply_ua | <= 1 uA |  |  | 0.45996 to 0.67856 | met on the extracted amp |
| active_power | conversion.active_mw | <= 1.6 mW | 1.582 |  |  | met on the extracted amp |
| amp_gain | amp_gain.gain | >= 1.997 and <= 2.003 | 1.9994 to 1.9997 | 1.9994 to 1.9997 | 1.9994 to 1.9996 | met on the extracted amp |
| amp_gain_mismatch | amp_gain.gain | >= 1.994 and <= 2.006 | 1.9952 to 2.0016 |  |  | met on the extracted amp |
| amp_phase_margin | amp_loop.phase_margin_deg | >= 60 deg | 65.18 to 91.96 | 66.74 to 94.27 | 63.78 to 90.91 | met on the extracted amp |
| sha_phase_margin | sha_loop.phase_margin_deg | >= 60 deg | 68.52 to 79.81 | 69.57 to 80.85 | 66.37 to 78.46 | met on the schematic |
| refbuf_phase_margin | refbuf_loop.phase_margin_deg | >= 60 deg | 68.71 to 96.2 | 73.07 to 90.25 | 64.97 to 97.17 | met on the schematic |
| enob | model_enob.enob_bits | >= 7.3 bit | 7.9408 | 7.9586 | 7.9309 | met on the model, with block parameters from the extracted amp |
| enob_stretch | model_enob.enob_bits | >= 7.7 bit | 7.9408 | 7.9586 | 7.9309 | met on the model, with block parameters from the extracted amp (stretch) |
| model_agreement | model_agreement.residue_error_mv | >= -4 and <= 4 mV | 1.5351 | 1.1497 | 1.7608 | met on the model against the transistors, with the extracted amp |
| logic_bench | logic_bench.failures | <= 0 | 0 |  |  | met on the RTL and model in Verilator |
| logic_reset | logic_reset.unknown_outputs | <= 0 | 0 |  |  | met on the RTL in Icarus |
| flow_violations | flow.route_violations | <= 0 | 0 |  |  | met on the stock OpenROAD flow |
| flow_setup_slack | flow.setup_slack_ns | >= 0 ns | 8.5573 |  |  | met on the stock OpenROAD flow |
| flow_hold_slack | flow.hold_slack_ns | >= 0 ns | 0.1187 |  |  | met on the stock OpenROAD flow |
| wakeup_start | wakeup.first_sample_us | >= 1.75 and <= 2.15 us | 2.1232 | 2.1235 | 2.1231 | met on the extracted amp |
| wakeup_fast_start | wakeup_fast.first_sample_us | >= 0.75 and <= 1.15 us | 1.1232 | 1.1235 | 1.1231 | met on the extracted amp |
| pd_release_ready | pd_release.ready_us | >= 1.5 and <= 1.8 us |  |  | 1.5759 | met on the schematic |
| pd_release_idle | pd_release.idle_lines_wrong | >= 0 and <= 0 |  |  | 0 | met on the schematic |
| logic_switch_drop | pd_release.switch_drop_mv | <= 100 mV |  |  | 81.352 | met on the schematic |
| comp_decision | comp_check.decision_ns | <= 20 ns | 5.8225 to 5.9502 | 5.2516 to 5.361 | 6.8273 to 6.9682 | met on the schematic |
| comp_offset | comp_check.offset_mv | >= -1 and <= 1 mV | 0.011993 | 0.01199 | 0.012016 | met on the schematic |
| comp_kickback | comp_check.kickback_mv | <= 0.5 mV | 0.229 | 0.201 | 0.27 | met on the schematic |
| lvlup_delay | shifters.lvlup_delay_ns | <= 15 ns | 2.1252 | 2.5488 | 1.8859 | met on the schematic |
| lvldn_delay | shifters.lvldn_delay_ns | <= 10 ns | 1.1172 | 1.4246 | 0.97846 | met on the schematic |
| sha_hold_error | sha_loop.hold_error_mv | <= 0.7 mV | 0.514 | 0.479 | 0.482 | met on the schematic |
| sha_dc_gain_low | sha_loop.dc_gain_low_db | >= 70 dB | 74.752 | 74.003 | 73.858 | met on the schematic |
| sha_dc_gain_high | sha_loop.dc_gain_high_db | >= 70 dB | 74.116 | 72.933 | 75.795 | met on the schematic |
| amp_hold_step | amp_gain.hold_step_mv | >= -0.3 and <= 0.3 mV | 0.1438 | 0.13 | 0.197 | met on the extracted amp |
| refbuf_settle | refbuf_loop.farplate_error_mv | <= 0.3 mV | 0.1073 to 0.114 | 0.0964 to 0.16 | 0.135 to 0.141 | met on the schematic |
| refbuf_slew | refbuf_loop.slew_v_per_us | >= 15 V/us | 136.95 to 162.94 | 114.35 to 141.5 | 151.36 to 178.28 | met on the schematic |
| amp_offset | amp_offset.offset_mv | >= -0.7 and <= 0.7 mV | -0.0815 | -0.026 | -0.187 | met on the extracted amp |
| amp_offset_mismatch | amp_offset.offset_mv | >= -2 and <= 2 mV | -1.5711 to 1.3317 |  |  | met on the extracted amp |
| comp_offset_mismatch | comp_offset.offset_mv | >= -4 and <= 4 mV | -2.0492 to 2.3388 |  |  | met on the schematic |
| refbuf_lo_offset_mismatch | refbuf_offset.lo_offset_mv | >= -2 and <= 2 mV | -2.7041 to 2.0417 |  |  | unmet on the schematic |
| refbuf_hi_offset_mismatch | refbuf_offset.hi_offset_mv | >= -2 and <= 2 mV | -2.3748 to 3.1409 |  |  | unmet on the schematic |
| sha_offset_mismatch | sha_offset.offset_mv | >= -3.9 and <= 3.9 mV | -0.011682 to 0.13913 |  |  | met on the schematic |
| ladder_tap_lo_mismatch | refbuf_offset.tap_lo_error_mv | >= -2 and <= 2 mV | -1.4571 to 1.4284 |  |  | met on the schematic |
| ladder_tap_mid_mismatch | refbuf_offset.tap_mid_error_mv | >= -2 and <= 2 mV | -1.2943 to 1.2986 |  |  | met on the schematic |
| ladder_tap_hi_mismatch | refbuf_offset.tap_hi_error_mv | >= -2 and <= 2 mV | -1.0776 to 0.97453 |  |  | met on the schematic |

| model parameter | tt | ss | ff |
|---|---|---|---|
| vxl | 0.999977 | 0.999896 | 1.00008 |
| vxh | 1.99998 | 2 | 1.99994 |
| vcm | 1.49999 | 1.49996 | 1.50001 |
| sha_gain | 0.999736 | 0.999965 | 0.999726 |
| sha_offset | 1.21092e-05 | 0.000179071 | -8.24426e-05 |
| comp_offset | 1.19927e-05 | 1.19903e-05 | 1.20163e-05 |
| amp_gain | 1.99952 | 1.99955 | 1.99948 |
| amp_offset | -0.000182449 | -7.794e-05 | -0.000383833 |
| amp_tau | 20.0946 | 16.786 | 0 |
| amp_slew | 0.040134 | 0.0282562 | 1 |
| hold_step | 5.11833e-05 | 7.665e-05 | 5.81667e-05 |
| kick_share | 0 | 0 | 0 |
| sha_noise | 0.000253071 | 0.000222623 | 0.000291508 |
| amp_reset_noise | 0.000414405 | 0.000351507 | 0.000497751 |
| amp_noise | 0.000414405 | 0.000351507 | 0.000497751 |
| comp_noise | 0.000126145 | 0.000113985 | 0.000139898 |
| seed | 1 | 1 | 1 |

The drawn amplifier on its own (`signoff run signoff/amp.toml`, DRC and LVS clean, the planted layout fault caught by LVS):

| row | figure | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| amp_gain_extracted | amp_gain.gain | >= 1.997 and <= 2.003 | 1.9994 to 1.9997 | 1.9994 to 1.9997 | 1.9994 to 1.9996 | met on the extracted amp |

### Accuracy over mismatch

`make mismatch` on the same run fitted a mean and a sigma to each block's 30 seeds at tt (comparator threshold 0.145 mV and 0.731 mV, VXL -0.331 mV and 0.791 mV, VXH 0.383 mV and 0.919 mV, G2A offset referred to the input -0.120 mV and 0.484 mV, G2A gain 1.9994 and 0.0014, S/H offset 0.064 mV and 0.025 mV, and the taps at 1.0 V, 1.5 V and 2.0 V -0.014 mV and 0.481 mV, 0.002 mV and 0.432 mV, -0.052 mV and 0.342 mV), drew 1,000 dies from them with independent normal draws from seed 20261224, and converted a ramp of 16 points a code through the real-number model on each die, untrimmed and without noise:

| figure | mean - 3 sigma | mean + 3 sigma | worst die |
|---|---|---|---|
| offset | -0.773 LSB | +0.431 LSB | -0.780 LSB |
| gain error | -0.766 LSB | +1.511 LSB | +1.435 LSB |
| DNL | -0.641 LSB | +0.362 LSB | -0.565 LSB |
| INL | -0.456 LSB | +0.515 LSB | +0.437 LSB |

The table comes from `make mismatch` in that run. No die of the 1,000 misses a code, but the goal of a DNL within 0.5 LSB at the mean plus 3 sigma is not reached: the lower bound stands at -0.641 LSB (-0.637 LSB in the run of ac70c6f, whose VXH seeds read a sigma of 1.082 mV before the damping RC of `refbuf_lo` moved them). In the run of 22ca117, with the first comparator, G2A and buffers, the same draw gave DNL -1.316 LSB to +0.986 LSB, INL -0.994 LSB to +1.153 LSB and 12 dies with a missing code. The comparator now has a sigma of 0.73 mV, within the 0.8 mV that the plan asks for, but the G2A gain sigma of 0.0014 (0.07%) is above the 0.05% that the plan pairs with it, and the buffer offsets are still unmet. The seeds of the rows judged on 3 sigma come from each sample's run log, because `values.csv` holds only their statistic (`signoff/pending`, `mismatch_seeds`).

Note these limits of the figures:
- The control logic runs in d_cosim and draws no current in every macro bench, so `active_mw` counts the analog part and the level shifters only. `pd` runs the whole macro with the synthesised logic on the kit's cells behind its supply switch, and `pd_release` the logic, its supply switch and the level shifters alone, both at ff only.
- The two buffer offset rows with mismatch are unmet and stand in `signoff/pending` with their attempts. The 30 seeds draw per device in netlist order, so a change to one cell can move another cell's figure: the G2A offset with mismatch read -4.47 mV to +4.65 mV at 3 sigma in the run of 8cc2c41, before the S7 dummies were resized and -5.53 mV to +5.77 mV in the run of 22ca117, and the buffer offsets moved when the tap capacitors were added to the ladder, which comes first in `refbuf_offset`, and VXH moved from -3.00 mV to +3.49 mV to -2.37 mV to +3.14 mV when the damping RC was added to `refbuf_lo`, which comes before `refbuf_hi`.
- The residue's move from F3 to the next F0 in the whole macro (up to 1.17 mV at ss, read 2 ns ahead of F3 and F0 over bits 1 to 7 in a copy of the `conversion` deck run on ab22e89, outside CI) is larger than `amp_hold_step` shows, because the S/H kick in `amp_gain` lacks the comparator's load on B and RES follows VCM, while the held sample stays within 0.73 mV of RES at F3 (`signoff/pending`, `macro_hold_step`).
- The active power is 1.582 mW at tt against the 1.6 mW limit, 18 uW of margin, since the G2A was made faster for the comparator's load.
- `doc/crossings.rst` is from `make crossings` on commit 8cc2c41, before the S/H and the S7 dummies were changed, and is not regenerated here. The S/H and amplifier figures at the crossings after those changes come from single-bench runs, listed in `doc/failures.rst` ("S/H gain and hold error at the hot crossings", "Amplifier hold step at low supply when hot").
- The sign-off tool labels every figure of `signoff/adc.toml` "schematic" in `values.csv`, also where the bench simulated the extracted amplifier, so the status column above is taken from the netlists of each bench.

## Running it

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with its Verilator support (`ngspice vlnggen`), Verilator 5, Icarus Verilog, Yosys with its slang front end, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, KLayout, Magic and netgen, Python 3 with numpy and gdstk (gdstk is installed by `make layout` if missing, and matplotlib by `make plots`), and `signoff`, the sign-off command of the project. Only a `signoff run` that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

To convert one input at the typical corner (1.2345 V by default, or another with `VIN=`), with the bench of `benches/convert.toml`, which judges no row and stays out of CI:

```
make convert VIN=1.2345
```

To run the tests:

```
make test
```

`make test` builds the control logic into two d_cosim libraries with Verilator (`build/cosim/wake7` and `build/cosim/wake3`), draws the amplifier into `build/layout/amp.gds`, runs the project's own rule scripts on it (`make rules`), installs pytest if it is missing, and runs `tests/`. `make coupling` extracts the drawn amplifier with `signoff extract` and bounds the coupling of its summing node. `make signoff` runs `signoff run signoff/adc.toml`, which simulates every bench at the tt, ss and ff corners of `signoff/adc.limits.toml` and judges each row. `signoff run signoff/amp.toml` judges the drawn amplifier (DRC, LVS, extraction and its gain row). `make mismatch RUN=FOLDER` draws 1,000 dies from the mismatch seeds of the sign-off run in FOLDER and converts a slow ramp through the model on each (`model/mismatch.py`). `.ci/run` runs `make test`, `make coupling`, `signoff run` on every configuration in `signoff/` and `make mismatch` on a clean clone, and prints `signoff/pending` (section "Continuous integration").

`make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (`crossings/crossings.toml`), outside CI, and writes `doc/crossings.rst`. `make plots RUN=FOLDER` redraws `doc/amp_layout.png`, and the datasheet's transfer, spectrum and wake-up plots from the sign-off run in FOLDER (`build/signoff/adc` by default).

## Continuous integration

`.ci/run` installs what is missing, runs `make test`, `make coupling`, `signoff run` on every configuration in `signoff/` with one run per core, `make mismatch` on the sign-off run of `signoff/adc.toml`, and prints `signoff/pending`. It needs no HOME of its own. Its cost is measured with GNU time (`/usr/bin/time -v`) around `.ci/run` on a clean clone with an empty HOME, the machine otherwise idle, and two commits are compared only on one machine, because machines of this kind differ by a factor of two to three. The last runs were made on an 8-core Intel Xeon virtual machine at 2.0 GHz (8 cores, one thread each, 23 GiB), one after the other on 2026-12-25:

| commit | wall time | CPU time, user plus system | longest run | result |
|---|---|---|---|---|
| d614d91 | 50 min 52 s | 20525 s | `pd` at ff, stopped by the sign-off command's time-out after 30 minutes | exit 1: `signoff run signoff/adc.toml` SIGNOFF FAIL on that time-out, which left `pd_current` and the three rows of the release without a figure (30 of 38 spec items met, the four offset rows with mismatch open in that commit's `signoff/pending`); `signoff run signoff/amp.toml` SIGNOFF PASS |
| b97aa53 | 34 min 5 s | 9812 s (47.8% of d614d91's) | `function` at tt, 692 s, over the 10 minutes that a run may take | exit 0: `signoff run signoff/adc.toml` SIGNOFF OPEN with the two buffer offset rows with mismatch in `signoff/pending` (41 of 43 spec items met), `signoff run signoff/amp.toml` SIGNOFF PASS, 125 tests passed |

On this machine the benches ran about three times as long as in the run of ac70c6f on the earlier machine below, the unchanged `sha_loop`, `comp_offset` and `flow` among them. The `function` deck of 079d02b, which predates the changes of b97aa53 to `refbuf_lo` and `amp`, took 664 s at tt here in a `signoff sim` run beside one other, against 675 s for b97aa53's, so the run over 10 minutes comes from the machine and not from those changes. It stands in `signoff/pending` (`ci_longest_run`).

The earlier runs were made on an 8-core AMD EPYC virtual machine (8 cores, one thread each, 23 GiB):

| commit | wall time | CPU time, user plus system | longest run | result |
|---|---|---|---|---|
| d614d91 | 27 min 13 s | 10795 s | `pd` at ff, 1051 s | exit 1: both `signoff run` failed their lock check, because that commit has no copy of the two buffer limits files; every spec row was met except the four offset rows with mismatch in `signoff/pending` |
| 457c41f | 16 min 35 s | 4223 s (39.1% of d614d91's) | `function` at tt, 268 s | exit 0: `signoff run signoff/adc.toml` SIGNOFF OPEN with the four offset rows with mismatch in `signoff/pending`, `signoff run signoff/amp.toml` SIGNOFF PASS, 123 tests passed |
| 22ca117 | 14 min 51 s | 3912 s (36.2% of d614d91's) | `function` at tt, 268 s | exit 0, as 457c41f, with the same `values.csv`; it changes only `make mismatch`'s DNL and INL code, the reasons of four own rows and the docs |
| dccd5d7 | 16 min 2 s | 3665 s (33.9% of d614d91's) | `function` at tt, 305 s | exit 0: `signoff run signoff/adc.toml` SIGNOFF OPEN with the four offset rows with mismatch in `signoff/pending` (39 of 43 spec items met, the new `refbuf_slew` among them), `signoff run signoff/amp.toml` SIGNOFF PASS, 125 tests passed |
| ac70c6f | 13 min 28 s | 3540 s (32.8% of d614d91's) | `function` at tt, 237 s | exit 0: `signoff run signoff/adc.toml` SIGNOFF OPEN with the two buffer offset rows with mismatch in `signoff/pending` (41 of 43 spec items met), `signoff run signoff/amp.toml` SIGNOFF PASS, 125 tests passed; the comparator, the G2A and the ladder of c965093 |

The runs of d614d91 and 457c41f were made on 2026-12-25, one after the other, on the same machine, and that of 22ca117 on it later the same day. The run of dccd5d7 was made on it later still, but the machine was not idle: two or three other single-threaded ngspice runs went on beside it for most of the run. GNU time counts only the processes of `.ci/run`, so its CPU time stands, but the seconds of each run in the table below are wall time and are inflated by the sharing (`function` took 305 s there against 268 s in the run of 457c41f), so the table and the budget comparison after it take the run of ac70c6f, made afterwards on the idle machine. An earlier machine of the same kind measured 10622 s for d614d91 and 4557 s for 85cc2e2, whose S/H hold decks ran at a 10 ns step ceiling (`doc/failures.rst`, "Continuous integration at twice the allowed CPU time" and "S/H hold error under a 10 ns step ceiling").

The table below gives each bench of `signoff/adc.toml` in the runs of b97aa53 and d614d91 on the Intel machine: its runs (corners, mismatch samples and planted-fault reruns), the seconds of all its runs and its longest run, each from the run's deck or command to its last file. Every run is one single-threaded ngspice or one command that runs its simulations one at a time, and the sign-off command gives each run a core, so a run's seconds stand for its CPU time (the OpenROAD flow runs two threads). It was written by `python3 doc/make_results.py build/signoff/adc --base BASE` from the two run folders. The `pd` run of d614d91 was stopped by the time-out, so its seconds count only up to its last file. `convert` no longer runs in CI; `pd_release` and `sha_offset` are new.

| bench | purpose | runs | seconds | longest run (s) | runs, earlier | seconds, earlier | longest run, earlier (s) |
|---|---|---|---|---|---|---|---|
| amp_gain | G2A gain and held-residue step | 33 | 1719 | 63 (tt_sample_10) | 33 | 4066 | 138 (tt) |
| conversion | three DC inputs and the active power, whole macro | 3 | 866 | 294 (ff) | 3 | 2416 | 814 (ss) |
| model_agreement | model against one transistor conversion | 3 | 692 | 234 (ss) | 3 | 1265 | 437 (tt) |
| function | eight back-to-back conversions of a sine, whole macro | 1 | 692 | 692 (tt) | 1 | 2039 | 2039 (tt) |
| model_enob | model ENOB with block decks at the corner | 3 | 645 | 217 (tt) | 3 | 1067 | 379 (tt) |
| fault bias_amp_mirror_width | planted fault, its row | 3 | 524 | 187 (run/spec/model_enob/tt) | 3 | 447 | 154 (run/spec/model_enob/tt) |
| refbuf_loop | buffer phase margin and far-plate settling | 3 | 450 | 184 (ss) | 3 | 406 | 143 (ff) |
| sha_loop | S/H loop phase margin, hold error and gain | 3 | 449 | 150 (tt) | 3 | 870 | 305 (ff) |
| pd_release | READY, idle lines and switch dip after the release, logic on cells | 1 | 437 | 437 (ff) |  |  |  |
| fault sha_s1_dummy_phase | planted fault, its row | 3 | 403 | 140 (run/spec/sha_loop/ss) | 3 | 588 | 200 (run/spec/sha_loop/ss) |
| comp_offset | comparator threshold | 30 | 386 | 15 (tt_sample_4) | 30 | 1039 | 44 (tt_sample_1) |
| wakeup | a conversion 2 us after the release, whole macro | 3 | 363 | 127 (ff) | 3 | 917 | 313 (ss) |
| wakeup_fast | a conversion 1 us after the release, whole macro | 3 | 312 | 114 (tt) | 3 | 896 | 308 (ss) |
| amp_offset | G2A offset | 33 | 260 | 9 (tt_sample_1) | 33 | 954 | 33 (tt_sample_17) |
| flow | control logic through the OpenROAD flow | 1 | 215 | 215 (tt) | 1 | 140 | 140 (tt) |
| amp_loop | G2A loop phase margin | 3 | 191 | 67 (ss) | 3 | 774 | 266 (ss) |
| pd | power-down current with CLK stopped and running, logic on cells | 1 | 177 | 177 (ff) | 1 | 30 | 30 (ff) |
| sha_offset | S/H offset | 30 | 164 | 7 (tt_sample_17) |  |  |  |
| comp_check | comparator decision, threshold and kickback | 3 | 64 | 22 (ff) | 3 | 231 | 78 (tt) |
| logic_bench | control logic around the model, Verilator | 1 | 47 | 47 (tt) | 1 | 34 | 34 (tt) |
| refbuf_offset | buffer offsets and ladder taps | 30 | 42 | 2 (tt_sample_19) | 30 | 22 | 1 (tt_sample_11) |
| fault logic_inversion_shift | planted fault, its row | 1 | 38 | 38 (run/spec/logic_bench/tt) | 1 | 36 | 36 (run/spec/logic_bench/tt) |
| shifters | level-shifter delays | 3 | 14 | 5 (ss) | 3 | 8 | 3 (ss) |
| bias_startup | bias start-up | 3 | 14 | 6 (tt) | 3 | 13 | 5 (tt) |
| logic_reset | unknown outputs after reset, Icarus | 1 | 0 | 0 (tt) | 1 | 0 | 0 (tt) |

The rest of the CPU time goes to `make test` (building the co-simulation libraries, the logic netlist and the amplifier layout, and the tests), `make coupling`, `signoff run signoff/amp.toml` and `make mismatch`.

The plan's CI budget was set in CPU-minutes on a machine where d614d91 took 182 CPU-minutes. On the Intel machine d614d91 took 342 CPU-minutes, so each share below is scaled by 1.88. The figures of b97aa53 are the bench seconds of the table above in minutes, and the last row is what is left of the 9812 s after the other rows:

| bench | budget, CPU-minutes, scaled | b97aa53, minutes |
|---|---|---|
| amp_gain, 3 corners and 30 samples on the extracted amp | 22.6 | 28.7, over |
| pd and pd_release, ff only | 5.6 | 10.2, over (`doc/failures.rst`, "Release deck stopped at the clock edges") |
| conversion | 22.6 | 14.4 |
| function, tt only | 16.9 | 11.5 |
| comp_offset and amp_offset, 30 seeds each | 18.8 | 10.8 |
| wakeup and wakeup_fast | 15.0 | 11.3 |
| sha_loop and amp_loop | 11.3 | 10.7 |
| comp_check, refbuf_loop, refbuf_offset | 9.4 | 9.3 |
| model benches, planted faults, make test, layout, flow and the rest | 48.9 | 56.7, over |
| whole `.ci/run` | 171 (half of 342) | 163.5 |

The whole run stays within half of d614d91's CPU time, with 2.2% of d614d91's to spare. `amp_loop` (with the ladder and both buffers since b97aa53) and `refbuf_loop` (with the two open-switch cases) took 191 s and 450 s here.

### Convergence of each deck

Each deck's step ceiling and tolerances were kept where its figures move by less than a tenth of their margin when the step ceiling is halved and reltol is cut to a tenth. `doc/refine_decks.py COPY` makes the refined decks in a copy of the project, and each figure below comes from `signoff sim signoff/adc.toml BENCH --corner CORNER` in the project and in the refined copy. The runs were made on the decks of 85cc2e2, except `sha_loop`, whose figures at the setting come from the `.ci/run` of 457c41f and whose refined figures come from the refined decks of 457c41f, and `model_enob`, whose figure at the setting comes from the `.ci/run` of 457c41f and whose refined figure from the refined decks of 85cc2e2 (`model/decks/sha_hold.sp` at 5 ns and reltol 1e-5, and so no coarser than 457c41f's); those of `amp_offset`, `refbuf_offset`, `sha_offset`, `bias_startup`, `shifters` and the refined `pd` were made on the working tree before that commit, whose decks differ from it only in comments and in the lower bound of the operating-point check of the amplifier benches. The rows marked b97aa53 come from the decks of that commit, after `amp_loop` took the real references and `refbuf_loop` its open-switch cases. KLU is used only by the macro decks, never by `model/decks/noise.sp` or any other deck that runs `.noise`.

| deck | setting | figure, corner | at the setting | refined | a tenth of the margin |
|---|---|---|---|---|---|
| conversion | trapezoidal, KLU, reltol 5e-3, 8 ns | active_mw, tt | 1.4146 mW | 1.4143 mW | 0.019 mW |
| | | error_lsb, tt | -0.5 to 0 | -0.5 to 0 | 0.05 LSB |
| | | spread of VCM, TAPL, TAPH, VXL and VXH ahead of F0 and R2, tt (cbe060c) | 0.377, 0.190, 0.196, 0.425, 0.438 mV | 0.384, 0.197, 0.195, 0.429, 0.421 mV | no row |
| function | as conversion | error_lsb, tt | -0.4269 to 0.4269 | -0.4267 to 0.4267 | 0.057 LSB |
| wakeup | as conversion | first_sample_us, tt | 2.1232 us | 2.1232 us | 0.0027 us |
| wakeup_fast | as conversion | first_sample_us, tt | 1.1232 us | 1.1232 us | 0.0027 us |
| model/decks/agreement.sp | as conversion at reltol 2e-3 | model_agreement.residue_error_mv, tt | 1.3017 mV | 1.325 mV | 0.27 mV |
| model/decks/sha_hold.sp and the block decks | as below | model_enob.enob_bits, tt | 7.945 | 7.945 | 0.0245 |
| amp_gain | trapezoidal, reltol 1e-4, 8 ns | hold_step_mv, tt | -0.102 mV | -0.102 mV | 0.020 mV |
| | | hold_step_mv, ff | -0.246 mV | -0.245 mV | 0.006 mV |
| | | gain, tt | 1.9992 to 1.9995 | 1.9992 to 1.9996 | 0.00022 |
| amp_offset | Gear, reltol 1e-4, 2 ns | offset_mv, tt | 0.0825 mV | 0.0805 mV | 0.062 mV |
| amp_loop | Gear, reltol 1e-4, 0.5 ns (overshoot step) | phase_margin_deg, tt (b97aa53) | 65.18 to 91.96 | 65.18 to 91.96 | 0.52 deg |
| comp_check | Gear, reltol 1e-4, 0.5 ns | decision_ns, tt | 0.7241 to 0.82909 ns | 0.7297 to 0.83439 ns | 1.9 ns |
| | | kickback_mv, tt | 0.136 mV | 0.135 mV | 0.036 mV |
| comp_offset | Gear, reltol 1e-4, 0.5 ns | offset_mv, tt | -0.01161 mV | -0.01161 mV | 0.099 mV |
| sha_loop | Gear, reltol 1e-4, 5 ns (hold transient) | hold_error_mv, tt | 0.3318 mV | 0.3338 mV | 0.037 mV |
| | | hold_error_mv, ss | 0.3388 mV | 0.3437 mV | 0.035 mV |
| | | dc_gain_low_db, dc_gain_high_db, tt | 74.859, 72.793 dB | 74.861, 72.77 dB | 0.28 dB |
| | 10 ns, not kept | hold_error_mv, ss | 0.3076 mV | 0.3433 mV | 0.035 mV |
| sha_offset | Gear, reltol 1e-4, 10 ns | offset_mv, tt | -0.012719 mV | -0.012829 mV | 0.39 mV |
| refbuf_loop | Gear, reltol 1e-4, 0.5 ns | farplate_error_mv, tt (b97aa53) | 0.1073 to 0.114 mV | 0.1073 to 0.114 mV | 0.019 mV |
| refbuf_offset | Gear, reltol 1e-4, operating point only | lo_offset_mv, hi_offset_mv, tt | 0.0024, -0.0008 mV | 0.0024, -0.0008 mV | |
| bias_startup | Gear, reltol 1e-4, 2 ns | settle_us, tt | 0.29378 us | 0.29488 us | 0.071 us |
| shifters | Gear, reltol 1e-4, 0.05 ns | lvlup_delay_ns, lvldn_delay_ns, tt | 2.1252, 1.1172 ns | 2.1265, 1.1179 ns | 1.3, 0.89 ns |
| pd | Gear, reltol 1e-4, 50 ns | supply_ua, ff | 0.45475 to 0.67429 uA | 0.45476 to 0.66606 uA | 0.033 uA |
| pd_release | trapezoidal, reltol 1e-3, chgtol 1e-16, 5 ns | switch_drop_mv, ff | 81.352 mV | 80.495 mV | 1.9 mV |
| | | ready_us, ff | 1.5759 us | 1.5759 us | 0.0076 us |

## Pins and timing

The pin table, the conversion timing, the power-down and wake-up sequence and every figure with its corner and source are in the datasheet, `doc/datasheet.rst`.

## Blocks

Each block is one SPICE subcircuit in `cells/`, sized from the gm/ID and delay tables in `tables/` (written by `tables/make_tables.py` from the kit's models). `top/adc_core.sp` wires the blocks with eleven `lvlup` shifters and one `lvldn`, and `top/adc8.sp` adds the control logic of `rtl/adc_ctrl.sv` through d_cosim. Each logic output reaches its shifter through 3 kOhm, which stands for the drive of a standard cell. The blocks that are not drawn carry estimated wire loads as labelled capacitors.

| cell | contents |
|---|---|
| `sha` | folded-cascode OTA with an NMOS input pair at VCM, Cs = 1 pF, transmission gates S1 (top plate) with a dummy of each half, S2i (VIN), S2r (RES) and S3 (hold) |
| `amp` | folded-cascode OTA with gain-boosted cascodes, 2C/C from three 0.5 pF cap_cmim units with dummies, reset S4 and top-plate switch S7 each with a dummy of each half on the summing node, far-plate switches S5h, S5l and S6; drawn |
| `comp` | cascoded preamplifier with a 176 um2 input pair, output clamps and a decoupled cascode bias, regenerative latch with a slow tail and an SR latch that holds d |
| `ladder` | four rppd segments from REFL to REFH with power-down switches at both ends, VCM and both buffer taps decoupled by cap_cmim |
| `refbuf_lo`, `refbuf_hi` | two-stage Miller unity followers with PMOS (1.0 V) and NMOS (2.0 V) input pairs and degenerated mirrors, `refbuf_lo` with an RC from its output to VSS that keeps it stable with the far-plate switch open; `refbuf_loop` breaks each loop with that switch closed at 0 pF to 1.5 pF and open, and also prints the far plate's slope after a 1.5 V step (`refbuf_slew`) |
| `bias` | NMOS beta multiplier with an rppd resistor, start-up and power-down switches, five 5 uA outputs |
| `lvlup`, `lvldn` | DVDD-to-AVDD shifter with both polarities, and the AVDD-to-DVDD shifter for d |

The amplifier, the S/H and both buffers bring their feedback loop out as two ports, the OTA output (OUT) and the feedback side (RES on `amp`, FB on the others). `adc_core` joins each pair, and the loop benches break the loop between them.

## Layout

`layout/amp.py` draws `amp` with gdstk from the kit's KLayout PCells, each drawn once by KLayout, and reads every device size from `cells/amp.sp`, so a resized device needs only a rebuild. The capacitor row is ordered D C1 F C2 D with the feedback unit F at the centre, and the three load-compensation units on RES (two of 0.5 pF and one of 0.4 pF) continue the row. The summing node x and the 2C top plates run on their own metal above the plates, shielded from RES, OUT and the far plate. The input pair is interdigitated with dummies, the switches sit beside the plates that they serve, and a substrate-tie ring and an N-well ring surround the block. Every port is labelled on metal in the top cell. The script writes only `build/layout/amp.gds`.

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

The `conversion` deck also records VCM, both ladder taps, both VX levels and the G2A far plate, and `measure/taps.py` prints them 2 ns ahead of F0 and R2 of every bit, with the spread of each level over the run and the far plate against the VX that it sits on at R2. A level read at the edge itself would hold the kick of the switch that opens there, which belongs to the S/H's and the G2A's own offset. These prints judge no row. They show a disturbance of the references by the comparator or by the G2A at the moments when the S/H sample and the G2A charge are fixed.

Phase margins come from the loop itself. Each loop bench breaks the loop between the two loop ports with a series voltage source and, in a second AC run, a shunt current (Middlebrook's double injection), and `measure/loopgain.py` combines the two return ratios into the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) and prints the lowest margin over every unity crossing. `amp_loop` takes VCM, VXL and VXH from the ladder and both buffers, resets the amplifier with its far plate on each reference, and also prints the overshoot of an 8 mV step in the amplify configuration. `refbuf_loop` breaks each buffer's loop with its far-plate switch closed, at 0 pF, 0.75 pF and 1.5 pF on OUT, and with the switch open.

Block benches drive every switch line as the macro does, from a DVDD-level edge through 3 kOhm and `lvlup`, and lines that the macro moves on one clock edge share that edge. Offsets with mismatch use short benches of their own (`comp_offset`, `refbuf_offset`, `amp_offset`, `sha_offset`) over 30 fixed seeds, judged on the mean plus and minus 3 sigma; `refbuf_offset` also prints each ladder tap against its ideal 1.0 V, 1.5 V and 2.0 V. Each of these benches starts from an operating point that it checks, and the comparator benches find the threshold by bisection over 12 mV either side, more than 5 sigma, one decision from the reset state a trial.

The sign-off options add `rshunt=1e12`, a 1 TOhm conductance from every node to ground, because the floating plates of the powered-down macro leave ngspice without an operating point. It adds a few nanoamperes at most to any supply current.

## Documents

`doc/datasheet.rst` is the datasheet, with plots drawn by `doc/make_plots.py` from a sign-off run. `doc/design_review.rst` holds the review of the plan, each finding with the test or row that covers it. `doc/failures.rst` keeps the design failures met on the way, with their causes and fixes. `doc/crossings.rst` holds the results at the crossings of the ranges, written by `make crossings`. `doc/make_results.py` writes the results and cost tables from a sign-off run, and `doc/refine_decks.py` makes the refined decks of the convergence check in a copy of the project.
