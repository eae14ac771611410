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

RESULTS_TABLE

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
