Design failures
===============

Each entry is a failure met while the blocks were designed and integrated, with its cause and the fix that was made. Unless an entry names another run, its figures come from ``signoff sim signoff/adc.toml BENCH --corner CORNER`` runs of the bench that the entry names, made on the project as it stood at that entry, and the figures of the drawn amplifier come from the same runs on its extraction.

Bias start-up held on
---------------------

A single 0.5u/40u PMOS pull-up in the start-up path of ``bias`` gave 1.1 uA and beat the 1 uA sense device. The start-up node stayed at 0.67 V and kept injecting, so the outputs ran at 5.6 uA and never settled. Four pull-ups in series (0.3 uA) let the sense device win and release the start-up.

Slow bias start-up
------------------

With L = 2 um PMOS mirrors the bias settled in 0.77 us, because the gate line of the PMOS mirrors carried a large capacitance. L = 1 um devices (3 um wide in the core and 15 um at the outputs) brought the settling time to 0.29 us.

Reference buffer feedback polarity
----------------------------------

The first ``refbuf`` netlist returned OUT to the input device on the mirror-diode side, which gave positive feedback and a railed output. INP was moved to the device on the diode side and OUT to the device on the output side.

Reference buffer phase margin
-----------------------------

With a nulling resistor of 3.9 kOhm (about 1/gm of the output stage) the buffer had 46 degrees of phase margin at 1.5 pF. Raising it to 18 kOhm, with Cc at 0.7 pF, gives at least 70 degrees at every corner.

Ladder switch resistance
------------------------

A 40 um PMOS power-down switch at the top of the ladder (about 207 Ohm) put TAPH 3.4 mV low. Six 40 um PMOS in parallel at the top and two 24 um NMOS at the bottom (about 34 Ohm at each end) keep every tap within 0.52 mV.

Measures combined in the netlist
--------------------------------

In ``shifters.sp``, ``.meas`` lines in the netlist that combined other measures returned nothing, and their results could not be read in ``.control``. The measures now run inside ``.control``, with the half-supply levels read from the supply nodes.

Operating point of the powered-down macro
-----------------------------------------

The whole-macro decks start in power-down, where every switch is open and the capacitor plates between open switches have no DC path. At tt ngspice found no operating point (NaN on every node) until the sign-off options added ``rshunt=1e12``, a 1 TOhm conductance from every node to ground, which adds at most a few nanoamperes to any supply current. At ff, 105 C the operating point failed even so ("timestep too small" in the transient fallback). The macro decks now raise AVDD, REFH, REFL and VIN from 0 V in 200 ns with PD asserted, so the operating point is taken with every supply at 0 V, and PD is released at 0.5 us.

Amplifier DC gain with plain cascodes
-------------------------------------

Plain cascodes gave the ``amp`` OTA only 71 dB of open-loop gain at mid-scale and 66 dB at 0.5 V. Gain boosters on both output cascodes raised it to 99 dB at mid-scale. At RES = 2.5 V the NMOS output cascode sees about 2.3 V from drain to source and its output resistance collapses (48 MOhm against 2.2 GOhm at 1.5 V), which the booster cannot recover, so the DC gain there is about 76 dB at tt. The closed-loop gain still meets its row at every corner.

Amplifier hold step from the Cs kick
------------------------------------

The hold step was -3.5 mV, because the S/H capacitor Cs, precharged to the held sample, dumps up to 2 pC onto RES at R0 while the OTA slewed at about 25 uA. Raising the PMOS sources to 40 uA and the tail to 60 uA gives about 40 uA of slew and brought the step to -0.05 mV at tt.

Amplifier hold step from S7
---------------------------

With S7 at 2u/4u its own charge injection moved R by +1.8 mV after F3. Resizing S7 to 1u/2.5u cancelled the NMOS and PMOS charges at tt (-0.05 mV), but the cancellation did not hold at ss (-1.77 mV) and ff (+0.44 mV). With the switch lines driven through ``lvlup`` (``amp_gain``, commit "Drive amp_gain through the shifters"), three attempts closed the 0.3 mV budget, each run at tt, ss and ff with ``signoff sim signoff/adc.toml amp_gain``:

1. Dummy switches of each half of S7 on X, of half width and driven by the opposite phase. The hold step became -0.14 mV at tt and -0.17 mV at ff, but -1.62 mV at ss. The ss error was not S7's charge. At a 0.5 V residue the S/H capacitor, connected to RES through S2r at R0, kicks RES up by about 0.9 V, and the OTA (40 uA fold sources, 3.7 uA of bias at ss) was still settling at F0.
2. Fold sources raised from 40 uA to 60 uA and the output branches from 10 uA to 30 uA, with every device scaled at its current density, so the OTA slews the kick at about 44 uA at ss. The worst step became -0.14 mV at tt, -0.32 mV at ss (2.5 V residue) and -0.17 mV at ff. About -0.1 mV of every step was the same at every bit and corner.
3. The NMOS dummy of S7 narrowed from 0.5 um to 0.48 um to centre that signal-independent part. The worst step is +0.24 mV at tt, -0.21 to +0.22 mV at ss and +0.27 mV at ff. The active power rose from 1.256 mW to 1.406 mW at tt.

Amplifier offset from S4
------------------------

The new ``amp_offset`` bench (half of RES - VCM 200 ns into amplify, with the held sample equal to VX) read 0.42 mV at tt and 0.88 mV at ff against 0.7 mV. In reset the OTA offset was only -0.37 mV at ff, but RES moved 2.1 mV when S4 opened at R2, because the two halves of the S4 transmission gate cancel at no corner. Half-width dummies of each half on X overcompensated (-0.55 mV at tt, -0.82 mV at ff), because the OTA output takes more than half of the channel charge. Dummies of 0.225 times the S4 halves (0.45u and 0.9u) gave +0.05 mV at tt, -0.17 mV at ss and +0.21 mV at ff on the schematic. On the extracted amplifier the offset moved by about +0.6 mV (0.61 mV at tt, 0.95 mV at ff), and dummies of 0.8u and 1.6u centre it again at +0.08, +0.01 and +0.08 mV.

Amplifier offset with mismatch
------------------------------

Over 30 seeds at tt the offset referred to the input has a sigma of 2.28 mV, so the 3-sigma figure is 7.3 mV against the 2 mV of the ``amp_offset_mismatch`` row. The row is still unmet after three attempts, each a 30-seed run of ``amp_offset`` with the same seeds:

1. Input pair at four times the area (50u/2u). The sigma fell only to 2.20 mV, so the pair is not the main contributor.
2. Fold sources (230u/1.2u), output sinks (80u/2u) and input pair all at four times the area. The sigma fell to 0.95 mV (3-sigma figure 2.94 mV), but the larger fold nodes slowed the recovery from the S/H kick, and the hold step reached +0.33 mV at tt, +0.32 mV at ss and +0.48 mV at ff.
3. The same sizes with the S7 NMOS dummy re-centred at 0.51 um and 0.52 um. The hold step at ss stayed at -0.37 mV and -0.44 mV for a 2.5 V residue, where the PMOS cascode has 0.5 V of headroom at AVDD 3.0 V.

The fold sources and sinks carry twice and 1.2 times the input pair's transconductance, so their threshold mismatch dominates. Meeting 2 mV needs about ten times their present area, which puts several picofarads on the fold nodes. The amplifier therefore keeps the sizes of the third hold-step attempt, with which every other row is met, and the row stands in ``signoff/pending`` with its best figure. Offset cancellation, for example an output offset storage phase, would be the remedy.

Offset storage that switches the RES plate onto VCM in reset is ruled out, because it dumps up to 0.5 pC into the VCM tap in every bit. The remedy that followed lowers the gm/ID of the fold sources and sinks and gives the input pair the area that its own threshold mismatch needs. A DC sensitivity run of the amplifier in reset, with the threshold, length, width and mobility of one device at a time moved by one sigma of the kit's mismatch model, predicts a sigma of 2.14 mV for the old sizes. Of its variance, 45% came from the sources (28% from the 3 nm length mismatch of their 0.6 um gates alone, which more width does not reduce), 30% from the sinks, 22% from the pair and 3% from the boosters. The sources went to 144u/3u at gm/ID 6, with their mirror copies at 12u/3u, and a 1.2u/1u bias diode puts about 0.3 V across them. The sink bias diode went to 1.5u/2.4u. Each attempt below was judged on the schematic with a 30-seed run of ``amp_offset`` at tt, with ``amp_gain`` (``--samples 0``) and ``amp_loop`` at tt, ss and ff, and with ``amp_offset`` without mismatch at ss and ff:

1. Input pair 200u/2u at gm/ID 18 and sinks 80u/3u at gm/ID 9. The sigma fell to 0.465 mV (-1.38 mV to +1.42 mV at 3 sigma), the offset without mismatch was +0.04, -0.04 and +0.12 mV at tt, ss and ff, and the worst gain was 1.99944 at ss. The phase margin in reset fell to 61.5 degrees at tt and 57.2 degrees at ff against 60. The 1.4 pF of sink gate on the mirror node n1 put a pole near the crossover, and the larger pair raised the crossover. In an injection deck of the amplifier alone at ff, the old sinks brought the reset margin back to 67.6 degrees and the old pair to 75.8 degrees.
2. Input pair 160u/2u at gm/ID 17, sinks 50u/2.5u at gm/ID 8, and the booster mirror xbn3 and xbn4 at 5.2u/2u. The sigma was 0.554 mV (-1.65 mV to +1.67 mV at 3 sigma), the offset without mismatch +0.02, -0.07 and +0.08 mV, the worst gain 1.99946 at ss, and the smallest phase margin 67.0, 68.5 and 63.1 degrees at tt, ss and ff. These sizes were drawn.

The larger pair moved the charge that S4 and S7 leave on the summing node, and their dummies were re-centred on the extraction (see "Summing-node charge of the larger input pair"). On the extracted amplifier, ``amp_offset`` over 30 seeds at tt then reads a sigma of 0.483 mV and -1.43 mV to +1.48 mV at 3 sigma, which meets the row.

In the whole macro, however, the 160u/2u design recovered from the Cs kick too slowly at ss. A copy of the conversion deck that also writes RES, VSH, VCM and B (a ``wrdata`` line of those nodes) was scored over bits 2 to 7 of its three conversions with the drawn amplifier. RES at F0 moved -5.59 mV to +0.77 mV from RES at F3 of the bit before, and the held sample stood -9.83 mV to +0.67 mV from it, against -0.86 mV to +0.36 mV and -1.27 mV to +0.37 mV at tt. With the amplifier, comparator and ladder of commit f9ac6ce the same copy reads -0.23 mV to +0.44 mV and -0.92 mV to +1.15 mV at ss, and -0.09 mV to +0.27 mV and -0.34 mV to +0.65 mV at tt. The move from F3 to the next F0 has a budget of 0.3 mV (``amp_hold_step``), which ``amp_gain`` still met because its own S/H kick is smaller.

Most of the slowdown came from the comparator. The drawn amplifier of f9ac6ce in the present macro read -4.81 mV to +1.20 mV and -6.55 mV to +2.00 mV at ss, and the 160u/2u amplifier with the comparator of f9ac6ce read -1.23 mV to +0.58 mV and -0.76 mV to +0.35 mV. S2r joins B to RES from R0 to F0, and the B side of the 176 um2 comparator pair is then in triode with its whole channel on B, about 0.7 pF while B ramps (8 uA at 11.5 V/us in a one-bit copy of the macro at ss). The hold loop must therefore settle a heavier load than before, and the gate of the 320 um2 pair had lowered its feedback factor.

Raising the tail alone costs no supply current, because the tail current comes out of the fold sources. In the one-bit copy, however, a tail as large as the source current (81u/1u with 144u/3u sources) emptied the fold node of the conducting side during the slew, and RES overshot by about 50 mV while the PMOS cascode booster recovered from the rail. The sources therefore went up by a fifth to 172.8u/3u and the tail to 84u/1u, which gives 72 uA against 83 uA at tt. A smaller pair raises the feedback factor in hold, and shorter sinks keep the n1 mirror pole clear of the faster crossover. Each attempt below was judged first with the copy of the conversion deck at ss and tt on the extraction, and then with 30-seed runs of ``amp_offset`` at tt on the schematic and on the extraction and with ``amp_loop`` at tt, ss and ff:

3. Input pair 140u/1.5u, sinks 44u/2.2u, and S4 widened to 3u/6u with its dummies at the same share, for reset phase margin at ff. The copy read -0.18 mV to +0.07 mV and -0.32 mV to +0.41 mV at tt, but at ss it stopped with "timestep too small" on refh at 7.40 us, on the reset edge of a bit. S4 keeps its width.
4. Input pair 130u/1.5u and sinks 40u/2u. The copy read -0.10 mV to +0.19 mV and -0.24 mV to +0.50 mV at tt, and -0.24 mV to +0.24 mV and -0.88 mV to +0.39 mV at ss. Over 30 seeds the offset had a sigma of 0.609 mV on the schematic, where the dummies were not yet re-centred (-2.11 mV to +1.55 mV at 3 sigma), and 0.440 mV on the extraction (-1.37 mV to +1.27 mV). The smallest phase margin was 62.5 degrees in reset at ff, but 59.5 degrees in reset at the crossing ff_hot_low (``signoff sim crossings/crossings.toml amp_loop``), where the 160u/2u design had 63.9 degrees.
5. Input pair 120u/1.5u with the sinks of the fourth attempt. The copy reads +0.00 mV to +0.30 mV and -0.13 mV to +0.62 mV at tt, -0.23 mV to +0.30 mV and -0.86 mV to +0.45 mV at ss, and +0.09 mV to +0.41 mV and -0.07 mV to +0.66 mV at ff. Over 30 seeds the offset has a sigma of 0.630 mV on the schematic (-2.18 mV to +1.60 mV) and 0.502 mV on the extraction, with a mean of -0.113 mV and -1.62 mV to +1.39 mV at 3 sigma, which meets the row. The smallest phase margin is 63.1 degrees in reset at ff, and 61.0 degrees at ff_hot_low. These sizes are kept.

The smaller pair moved the S7 hold step down by about 0.15 mV. With the S7 NMOS dummy at 0.66u the fourth attempt read -0.21 mV to +0.02 mV at tt, -0.15 mV to +0.05 mV at ss and -0.29 mV to +0.02 mV at ff, and at 0.65u the worst step was -0.21 mV at ff. At 0.64u the kept sizes read -0.09 mV to +0.13 mV at tt, -0.08 mV to +0.12 mV at ss and -0.14 mV to +0.17 mV at ff. The S4 dummies keep their widths, because the offset without mismatch reads -0.05, -0.005 and -0.13 mV at tt, ss and ff. The worst gain is 1.99936 at ss, and 1.99524 over 30 seeds. The amplifier draws about 27 uA more from AVDD, and the conversion deck reads 1.582 mW at tt against 1.493 mW. At ff_hot_low the hold step reads +0.40 mV against the 0.3 mV of ``amp_hold_step``, where the 160u/2u design read +0.44 mV, so the crossing is still open.

Before the comparator was found to cause most of the slowdown, commit dccd5d7 had returned the comparator, the G2A and the ladder to their first sizes, and its ``.ci/run`` left both offset rows unmet. Commit c965093 takes back the larger comparator of "Comparator offset with mismatch" and the ladder of "VCM at the sample after the larger input pairs" with the fifth attempt above.

Amplifier phase margin in hold without Cs
-----------------------------------------

The ``amp`` OTA is compensated by its load. In hold without the S/H capacitor its phase margin was 61.7 degrees at tt and 57.3 degrees at ff with one 0.5 pF compensation unit at RES. A second 0.5 pF unit brought it to 76.8 degrees at tt and 74.6 degrees at ff, and the gain at 200 ns still meets its row at every corner.

S/H phase margin in track
-------------------------

The top-plate switch S1 (0.6u/1.2u) put its resistance times Cs inside the track loop of ``sha``, which left 46 degrees of phase margin. Widening S1 to 2u/5.1u and adding a 0.38 pF cap_cmim at OUT brought it to 79 degrees.

S/H gain near the fold headroom
-------------------------------

The fold sources (0.3 V) and sinks (0.24 V) of the ``sha`` OTA sat too close to their saturation voltage, and the gain was about 69 dB. Retargeting them to about 0.45 V and 0.3 V with low-VDSAT sinks and cascodes brought the mid-range gain to 76 dB, but the ends of the range still missed 70 dB: 63.8 dB at a 0.5 V output at ff, where the strong-inversion sink bias diode put the sinks at 0.40 V and drove the output cascode into triode, and 69.8 dB at a 2.5 V output at ss, where the 0.45 um PMOS cascodes had no margin at 3.0 V. A bias diode of twice the width (0.22 V on the sinks at tt, 0.18 V at ss, 0.29 V at ff), 40/1 um NMOS cascode fingers, 19.5/1.5 um sinks and 0.7 um PMOS cascodes give 73.9 dB to 74.7 dB at the low end and 71.3 dB to 73.1 dB at the high end over the corners. The longer devices dropped the hold phase margin to about 53 degrees, and 0.6 pF of output compensation (from 0.38 pF) brings it back to at least 63 degrees.

S/H slew in the residue track
-----------------------------

In the 125 ns residue track the top plate must return Cs times the step of B, about 2 pC. The ``sha`` tail was raised to 40 uA for this, which puts the block near its 100 uA budget.

S/H hold error from S1
----------------------

The net NMOS charge of S1 gave a +0.8 mV hold error. A PMOS width of 5.1 um, interpolated between runs at 4 um and 6 um, brought it to 0.3 mV at tt, but 0.73 mV at ss and 0.90 mV at ff, past the 0.7 mV budget, and with the lines driven through ``lvlup`` the error read 0.52, 0.92 and 1.03 mV. Half-width dummies of each S1 half on the top plate made it worse (1.07, 0.97 and 1.32 mV at tt, ss and ff), because S1 does not split its charge evenly between T and FB and the shares move with the corner. Runs with each dummy alone shifted the error by -3.85, -2.7 and -5.4 mV (NMOS) and +3.4, +2.7 and +4.3 mV (PMOS) at tt, ss and ff, and a least-squares fit over the corners set the PMOS dummy at 3.1 um with the NMOS dummy at 1 um. The hold error is now 0.49, 0.43 and 0.60 mV, the rest being the OTA gain slope and the different source impedances of VIN and RES.

S/H hold operating point in the loop bench
------------------------------------------

In hold the top plate of ``sha`` has no DC path, so the AC operating point did not converge. The ``sha_loop`` bench first added 100 GOhm from the top plate to OUT, which had to dominate the sign-off ``rshunt`` of 1 TOhm to ground. With the double injection the bench tried a 1 GH inductor instead, and the transient then stopped in its first steps with "timestep too small". The bench now uses 1 GOhm from T to FB for the AC runs and opens it with ``alter`` before the transient.

Comparator decision memory
--------------------------

The SR latch of ``comp`` loaded its two latch nodes differently depending on the stored state, so each decision favoured the previous one. Equal buffer inverters and a NOR latch removed the bias.

Comparator kickback
-------------------

The regenerative latch of ``comp`` kicked the preamplifier outputs through the gate-drain capacitance of the large input pair, and B moved by 4.5 mV. A cascoded preamplifier and a smaller latch input pair brought the kickback to 0.48 mV at tt and 0.52 mV at ff, just past the 0.5 mV budget.

With P_LATCH driven through ``lvlup`` the kickback rose to 0.556 mV at tt. The fall of the latch tail pulled the preamplifier outputs down by about 0.4 V, which reached the drains of the input pair through the undecoupled cascode gate line vcas. A 0.2 pF cap_cmim on vcas gives 0.135, 0.103 and 0.175 mV at tt, ss and ff.

Comparator offset with mismatch
-------------------------------

The first comparator had an offset sigma of 2.2 mV over 30 seeds at tt, a 3-sigma range of -5.9 mV to +7.3 mV against the 4 mV of ``comp_offset_mismatch``. About 1.5 mV came from the 44 um2 input pair and the rest from the latch divided by a preamplifier gain of 11. The row was unmet after three attempts, each judged with ``comp_offset`` over 30 seeds and with ``sha_loop``, which hangs the comparator on B and VCM as the macro does:

1. Four 11u/4u fingers a side (176 um2), 240 kOhm loads for a gain of about 19, 4u/0.9u latch inputs, 4u cross-coupled devices and 6u/1u cascodes. The sigma fell to 0.87 mV and the row was met, but the S/H hold error rose to 20 mV at tt, 31 mV at ss and 10 mV at ff. When B steps down by 2 V from a held 2.5 V to a 0.5 V residue, the large input pair kicks the common-source node from 0.86 V to 0.15 V, and the VCM-side device then draws about 210 fC from the 20 kOhm VCM tap while the node recovers through the 240 kOhm loads. VCM stands 19 mV high when the S/H takes its sample at F0.
2. The same design with the input pair back at two 11u/2u fingers a side. The hold error was 0.57 mV at tt but 2.6 mV at ff, and the S/H gain at the high end 69.8 dB at tt.
3. The large pair of attempt 1 with 2 pF of cap_cmim on the common-source node. The hold error was still 2.4 mV at tt.

The comparator then kept the first design with its decoupled cascode bias (commit "Drive the comparator latch and the buffer switches through lvlup"), with which every other row of the comparator and of the S/H was met.

The kit's mismatch parameters for sg13_hv_nmos give a threshold sigma of 7 mV and a current-factor sigma of 0.5% for a device of 1 um2, each falling with the square root of the gate area. Each side of the first pair is two fingers of 22 um2, so the pair alone should give 1.49 mV. The 0.9 um2 latch inputs give about 10 mV of threshold difference at the latch, which the gain of 11 brings to about 1 mV, and their current factor adds to it because they start the regeneration at a large overdrive. Three 30-seed runs of ``comp_offset`` at tt, each with one group at four times its area and its former W/L, split the sigma seed by seed, because a change of size alone leaves each seed's draws as they were:

===========================================  ================================  ==================
Group                                        Sigma with the group at 4x area   Sigma of its part
===========================================  ================================  ==================
input pair, two 11u/2u fingers a side        1.75 mV (22u/4u fingers)          1.51 mV
latch inputs xml1 and xml2, 2u/0.45u         1.82 mV (4u/0.9u)                 1.30 mV
cross-coupled latch devices xml3 to xml6     1.78 mV (with the latch inputs)   0.36 mV
all other devices                                                              0.37 mV
===========================================  ================================  ==================

The first design itself reads a sigma of 2.20 mV and a mean of +0.72 mV in the same runs. The input pair and the latch inputs carry nearly all of it.

The new remedy enlarges both and leaves the VCM tap alone. The charge that the INN side draws from VCM when B steps by 2 V is set by its overlap capacitance and its channel, and it must come through the 20 kOhm of the tap. With the gate of the large pair on it, the tap decays with about 24 ns, so only the charge that is still moving 40 ns after R0 is seen at the sample at F0. The preamplifier is therefore built to finish its transaction with VCM early. Each attempt below was judged with ``comp_offset`` over 30 seeds at tt, ``comp_check`` at tt, ss and ff and ``sha_loop`` at tt, ss and ff:

1. Eight 11u/2u fingers a side (176 um2) and 8u/1.8u latch inputs, the rest as in the first design. The sigma was 0.78 mV (-2.34 mV to +2.36 mV at 3 sigma), but the hold error was 0.49, 2.56 and 0.61 mV at tt, ss and ff, and the kickback 0.95, 0.72 and 2.33 mV. At ss the INP side is in triode while B is held at 2.5 V, and when B falls its channel empties into the tail. The tail fell to 0.2 V, the INN side pulled its output close to VSS, and the tail then recovered through the 150 kOhm load, so VCM stood 2.1 mV off at the sample. After a step up, the cascode of the side that turns off settled by subthreshold current, and its source, rising under the INN Cgd, drew about 10 nA from VCM up to the sample.
2. A third tail unit (15 uA) with 100 kOhm loads for the same drop, an NMOS clamp from AVDD on each output with its gate on vcas, and a bleed of about 0.3 uA on each cascode source. The sigma was 0.68 mV (-1.80 mV to +2.28 mV) and the hold error 0.52, 0.48 and 0.48 mV, but the kickback was 1.18, 0.90 and 2.08 mV. The latch inputs, at 16 times their former area, form their channels from pren and prep when the latch tail falls, and both outputs dipped by about 1.1 V, which reached B through the cascodes. In a copy of ``comp_check`` the same preamplifier with the former latch inputs read 0.36 mV at tt and 0.46 mV at ff.
3. The latch tail narrowed to 1u/8u, so that the latch starts over a few nanoseconds, cross-coupled devices of 3.6 um2, 0.5 pF on vcas, and the filtered reference of the plan, 20 kOhm of rppd from INN to the INN gates with 1 pF of cap_cmim on that node. The sigma was 0.71 mV, the kickback 0.25, 0.21 and 0.30 mV and the decision 5.8 ns to 7.6 ns, but the hold error was 2.58, 2.02 and 2.95 mV. In a copy of the ``sha_loop`` deck with both 2 V steps of B in its first two periods, VCM stood 1.85 mV off at the sample at tt after the step down (0.13 mV without the filter), and the filtered node stood 1.18 mV off VCM. The filter cannot hold the charge back, because the charge still comes through the tap, and the added capacitor slows the tap's recovery towards the time constant of 20 kOhm with both capacitors.
4. The same without the filter. The sigma was 0.73 mV (-2.05 mV to +2.34 mV), the kickback 0.25, 0.21 and 0.30 mV, the decision 5.8 ns to 7.6 ns, the offset without mismatch within 0.012 mV and the hold error 0.51, 0.48 and 0.48 mV, but ``conversion`` at tt stopped at 25.26 us with "timestep too small". When P_LATCH rose, the channel that formed in the 1u/8u latch tail drew its charge from lat_tail, which rose to 4.7 V, above AVDD, and the trapezoidal steps of the macro deck failed there.
5. A latch tail of 0.5u/4u, with the same W/L and a quarter of the gate. The sigma was 0.73 mV, -2.05 mV to +2.34 mV at 3 sigma with a mean of +0.15 mV. The kickback was 0.23, 0.20 and 0.27 mV, the decision 5.3 ns to 7.0 ns, the offset without mismatch within 0.012 mV and the hold error 0.51, 0.48 and 0.48 mV. ``conversion`` at tt read an error of -0.5 LSB to 0 LSB and an active power of 1.436 mW. In the whole macro at ss, however, the G2A could not deliver the pair's gate charge to B between R0 and F0. The pair is on at a 2.5 V residue and off at 0.5 V, so each large step of B moves its channel charge on top of the Cs kick. A copy of the ``conversion`` deck that also records RES, VSH and B (``signoff sim signoff/adc.toml conversion --corner ss``, ladder of 10 kOhm segments) put RES at F0 between 4.81 mV below and 1.20 mV above its value at F3 with the first G2A, and the held sample up to 6.6 mV off, against -0.23 mV to +0.44 mV with the first comparator.
6. Three checks of the same kind, each with the larger G2A of "Amplifier offset with mismatch": with 10 kOhm and 20 kOhm of rppd in series with the INP gates, RES at F0 stood as much as 9.18 mV and 11.69 mV below its value at F3, because the resistor delays the gate charge without reducing it, and with the pair at twice its first area (four 11u/2u fingers a side, the rest as in attempt 5) as much as 2.41 mV below.

Attempt 5 is kept, with a G2A whose faster hold loop delivers the extra charge by F0 at ss (attempt 5 of "Amplifier offset with mismatch", where the copy of the deck reads RES at F0 within -0.23 mV to +0.30 mV of its value at F3 at ss). Commit dccd5d7 had returned the comparator to its first design before the G2A was mended. The row is met, and the sigma is within the 0.8 mV that a DNL within 0.5 LSB at 3 sigma asks for. The S/H hold error of ``sha_loop`` rose from 0.33 mV to 0.51 mV at tt, because the pair still draws 30 fC to 57 fC from VCM at each 2 V step of B over the three corners. The comparator draws about 20 uA from AVDD at tt and 28 uA at ff. Its latch starts slowly, so in the S/H fixture its kick reaches VCM about 0.7 ns after S1 has opened and is spread over the next 10 ns, and the latch line needs no delay of its own.

Comparator offset read from a ramp
----------------------------------

``comp_check`` read the offset from a 30 us ramp in 0.2 mV steps at a 0.1 ns time step, which cost 229 s at tt and read 0.18 mV to 0.31 mV, partly from taking the input during the kick. An 11-step threshold search over +-20 mV, each trial preceded by a decision 50 mV low, finds the threshold within 20 uV of VCM in 52 s.

Measures in the netlist of a deck with a control block
------------------------------------------------------

The ``conversion`` deck had its power measures as ``.meas`` lines in the netlist and a ``run`` in its ``.control`` block. In batch mode ngspice then simulated the deck twice, and on the second pass the combined measure failed. The measures now run inside ``.control``, which simulates once.

Comparator timing at a fixed level
----------------------------------

``comp_check`` timed P_LATCH and D at 1.65 V, which is half of AVDD only at tt, so the decision time at ss and ff was taken at the wrong level. The levels are now half of the bench's AVDD at each corner.

Amplifier loop bench without the real bias
------------------------------------------

``amp_loop`` fed its four amplifier copies from ideal 5 uA sources, because its operating point had failed with the ``bias`` cell, so the margins missed the bias spread over the corners (3.7 uA at ss, 7.0 uA at ff). With the sign-off ``rshunt`` the operating point converges, and the bench now takes the four currents from one ``bias`` cell, the fifth output into a diode.

Amplifier layout rule faults
----------------------------

The first ``amp`` layout failed the kit's DRC in four places. Overlapping sides of the tie rings merged their contacts into bars (CntB.a, CntB.a1, CntB.b2 and M1.c1 at the ring corners), so the sides are now drawn without overlap. A 0.29 um square Metal1 pad on a single-finger gate was under the 0.09 um2 area of M1.d and is now 0.32 um wide. Via4 arrays at 0.45 um pitch, wider than their 1.4 um guard strip, broke V4.b1 and M5.c1, and now use a 0.5 um pitch inside the strip. Via1s left on source and drain columns that a Metal1 link of S4 already joined broke M2.c1 and were removed.

Planted layout fault with no effect
-----------------------------------

The first planted layout fault dropped the X stack to Metal5 inside the MIM, to short the summing node onto a plate. The kit reads a TopVia1 over the MIM as the top-plate contact, so the layout was still correct and LVS passed. The fault now lands the top riser of the second 2C unit on the feedback unit, which LVS catches as four capacitors against three.

Summing-node coupling in the first layout
-----------------------------------------

The first extraction of ``amp`` had 2.25 fF from x to RES and 0.37 fF from the 2C top plates to RES. The S4 RES columns now join on Metal1 with one stub, the switch row is flipped so that RES arrives from the capacitors without crossing the x and top tracks, RES runs under the array on Metal3 under a VSS Metal4 cover, and each 2C unit has its own top riser instead of a bar across F's rims. That gave 1.63 fF and 0.11 fF, of which 1.32 fF on x to RES is the feedback unit's own plate fringe.

Summing-node coupling to the OTA output
---------------------------------------

After the fold sources and output branches were enlarged, the extracted gain fell to 1.9966 at ff against 1.997. Extractions with single capacitors removed showed 0.275 fF from OUT to x, because the x gate track ran under the output track of the sink row. VSS tracks on both sides of the x track bring the extracted gain to 1.9978 or more.

Reference buffer offset with mismatch
-------------------------------------

Over 30 seeds at tt the first buffers had an offset sigma of 6.44 mV (``refbuf_lo``) and 4.21 mV (``refbuf_hi``) against the 2 mV at 3 sigma of their rows. Runs with single contributions switched off put most of it in the mirror loads, whose threshold mismatch counts times gm_mirror/gm_in, and the rest in the small input pairs (7 um2 and 8 um2). Each attempt below was judged on the 30-seed run, ``refbuf_loop`` at tt, ss and ff and the systematic offset at every corner.

For ``refbuf_lo``:

1. Input pair 28u/2u, mirror units 4u/2u and output units to match, Cc 0.9 pF. Sigma 2.25 mV (-6.83 to +6.67 mV at 3 sigma), phase margin 66.8 degrees at ff with 1.5 pF. Kept.
2. Mirror units of 4u/4u. The mirror pole fell to the crossover, and the phase margin was 32 to 55 degrees with 2.4 mV of settling error at ss.
3. Mirror of 12u/3u. Sigma 2.36 mV, but 47 to 67 degrees of phase margin.
4. Mirror units of 8u/2u on 13 kOhm rppd degeneration (gm R = 1.4), output units of 2u/2u at the mirror's gate voltage. Sigma 1.12 mV (-3.22 to +3.47 mV), phase margin 63.6, 65.4 and 60.5 degrees at tt, ss and ff with 1.5 pF. Kept.

For ``refbuf_hi``:

1. Input pair 16u/4u with mirror and output units of 24u/2u. Sigma 1.51 mV, but 38 to 64 degrees of phase margin and 0.244 mV of settling error at ff.
2. The same with 18u/1.5u. Sigma 1.76 mV, 54.2 degrees at ff with 1.5 pF.
3. Input pair 8u/4u alone. -8.63 to +10.15 mV at 3 sigma, phase margin 70.6, 74.8 and 67.1 degrees. Kept.
4. 6.5 kOhm rppd degeneration of each mirror device (gm R = 0.5), output units of 6.5u/1u at the mirror's gate voltage. Sigma 2.19 mV (-6.36 to +6.77 mV), phase margin 65.0, 68.8 and 61.8 degrees. Kept. 13 kOhm gave 58.6 degrees at tt.

Both rows stay unmet. The input pairs now dominate (0.86 mV for ``refbuf_lo`` and 1.76 mV for ``refbuf_hi``), and meeting the rows needs about 250 um2 for each PMOS and 600 um2 for each NMOS input device, whose gate capacitance on FB costs phase margin that the buffers no longer have. A larger output stage current beyond the 50 uA budget, or trim, would be the remedies. Note that the 30 seeds draw per device in netlist order, so a change to one buffer moved the other's figure from -8.63/+10.15 mV to -7.69/+8.37 mV with its netlist unchanged.

The next remedy grew the input pairs in area at about their gm/ID, decoupled TAPL and TAPH with 1.95 pF of cap_cmim each, and rebalanced Cc, the nulling resistor and the mirror, with I_tail/Cc held at 15 V/us or more at ss (wcs capacitors). DC sensitivities of each device showed that the mirrors weighed as much as the pairs (0.81 mV against 0.90 mV of sigma in ``refbuf_lo``, 1.45 mV against 1.77 mV in ``refbuf_hi``), so both had to shrink. A large pair loads the buffer in two ways. Its gate charge (about 1 fF/um2 from gate to drain at these bias points) and its drain capacitance slow the first stage. The output devices were long (2u), and their load on d2, where the nulling resistor forms a pole, cost up to 14 degrees against short devices at the same gate voltage. Each attempt was judged with ``refbuf_offset`` over the 30 fixed seeds at tt and with ``refbuf_loop`` at tt, ss and ff, both buffers in the same runs:

1. The pairs at the area of the earlier estimate, 64u/4u (256 um2) in ``refbuf_lo`` and four 12u/12.5u units a side (600 um2) in ``refbuf_hi``, Cc 0.96 pF in both, nulling resistors of 22 kOhm and 18 kOhm. Sigma 1.10 mV (-3.41 to +3.19 mV) and 1.32 mV (-3.96 to +3.98 mV), because the mirrors now dominated. The phase margin fell to 49.2 degrees (``refbuf_lo``) and 35.4 degrees (``refbuf_hi``) at ff with 1.5 pF.
2. 30 uA of tail and 15 uA (``refbuf_lo``) or 20 uA (``refbuf_hi``) of output current, which allows Cc of 1.44 pF. Pairs of 72u/4u and four 12u/8u units a side, mirror units of 8u/4u and 12u/2u on 19.5 kOhm, nulling resistors of 26 kOhm, short output devices. Sigma 0.52 mV and 0.57 mV, but the output devices could not sit at the mirror's higher gate voltage and keep their transconductance. The systematic offsets of -0.53 mV and +0.65 mV put the rows at -2.09 mV and +2.35 mV, ``refbuf_settle`` read 0.92 mV at tt, and the phase margin was 47.3 and 51.8 degrees at ff.
3. 20 uA of tail again. ``refbuf_lo`` with a 48u/3u pair, 17 kOhm of mirror degeneration, five 0.36u/0.5u output units, Cc 0.94 pF and 29 kOhm. ``refbuf_hi`` with two 8u/8u units a side, two 12u/2u mirror units a side on 13 kOhm, three 1.8u/0.5u output units, Cc 0.87 pF and 34 kOhm. The short output devices at the mirror's gate voltage gave back the margin. Sigma 0.79 mV (-2.70 to +2.04 mV) and 1.08 mV (-3.00 to +3.49 mV), phase margin at least 66.3 and 65.6 degrees at every corner and load, far-plate error at most 0.15 mV, slew at least 114 V/us. Kept.

Both rows stay unmet. Across these designs a sigma of about 0.55 mV came only with about 50 degrees of phase margin at ff, and 65 degrees held only down to about 0.8 mV in ``refbuf_lo`` and 1.0 mV in ``refbuf_hi``, because the slew bound caps Cc and every larger pair or slower mirror brings the second pole toward the crossover. Trim, offset cancellation or a larger budget than 50 uA would be the remedies.

Reference buffer settling row
-----------------------------

A degenerated mirror without a matching output device left -0.43 mV of systematic offset, and ``refbuf_settle`` read 0.45 mV, because at 250 ns the far-plate error is the static offset. Each output device is now sized to the mirror's gate voltage within about 10 mV.

Summing-node coupling from S4
-----------------------------

The excess of the x to RES coupling over the feedback unit's own plate fringe (1.21 fF, extracted from a lone unit) was 0.42 fF against 0.3 fF, 0.35 fF of it between the Metal1 drain and source strips of S4, 0.67 um apart along 6 um. A 0.18 um Metal1 line over each S4 gate, tied to the tap strip, and AVDD run on past S4 between RES and the x track bring the excess to 0.11 fF.

Hold step from the top plate beside the summing node
----------------------------------------------------

On the first extraction with S4 dummies the hold step depended on the held sample, about +1.0 mV for the low residues and -0.5 mV for the high ones at tt, and up to +1.75 mV at ff. The Metal3 tracks of x and of the 2C top plates ran side by side for 62 um with 11.8 fF between them, so in hold the floating top plate carried the S6 kick on the far plate to x. A VSS track between the two, the x track nearer the switch row and Metal2 shields between the S7 stubs cut that coupling to 1.64 fF, of which 1.24 fF is the 2C plates beside the feedback plate. With the S7 NMOS dummy re-centred at 0.49 um on the extraction, the hold step is -0.12 to +0.04 mV at tt, -0.15 to -0.05 mV at ss and -0.13 to +0.13 mV at ff.

Crossings of the ranges
-----------------------

The first ``make crossings`` failed ``sha_loop`` at all five crossings, with hold errors of 0.9 mV to 21 mV, and a run at the sign-off corners then failed too. The cause was the comparator's large input pair (see "Comparator offset with mismatch"), and the S/H rows met again at tt, ss and ff with the comparator returned to its first design. On commit 8cc2c41 two cases still miss. ``sha_loop`` at the hot crossings with AVDD at 3.0 V (ss_hot and ff_hot_low) reads 2.06 mV and 3.96 mV of hold error and 55 dB and 51 dB of gain at the high end, and ``amp_gain`` at ff_hot_low reads a hold step of -0.51 mV. Both stand in ``signoff/pending`` as listed misses, with the table in ``doc/crossings.rst``. Both were mended later ("Amplifier hold step at low supply when hot" and "S/H gain and hold error at the hot crossings" below), and their rows left ``signoff/pending``.


Control logic leakage at the fast corner
----------------------------------------

The kit's flip-flop sg13g2_dfrbp_1, simulated from the kit's cell SPICE at ff, 105 C and 1.32 V (a plain ngspice deck with the kit's lv models), leaks 42 nA with Q low and 59 nA with Q high, and sg13g2_nand2_1 leaks 2.5 nA. The 49 flip-flops of the first control logic would therefore leak about 2.5 uA, against the 0.94 uA that the analog part leaves of the 1 uA power-down limit, and removing the 20 half-clock flip-flops would still leave about 1.5 uA. The logic was split into a small always-on slice (the clock gate, the two synchroniser flip-flops and the output clamps) and a sequencer that sits behind a supply switch, which opens while PD or RST_N is asserted. The sequencer stays in reset until the second clock edge after the release, so its supply has a full clock period to settle first.

Model comparator decided on the old sample
------------------------------------------

P_LATCH rises on the same clock edge as S1 opens. In Verilator the model's comparator process ran before its sampling process, so each bit was decided on the previous sample, and the logic bench counted 12177 failures (507 of 510 codes wrong). Icarus ran the two processes in the other order and hid the race. The comparator now decides 1 ns after P_LATCH, which is far inside its 20 ns decision budget, and the logic bench reads 0 failures.

Model residue read on the S7 edge
---------------------------------

The first agreement run read RES where P_TOP crosses half of AVDD. The S7 edge kicks RES by about 2 mV for 10 ns there, so every step read about +3 mV against the model (worst +3.65 mV at tt). RES is now read 3 ns before that crossing, at the end of amplify, where it has settled.

Model held-residue step as one mean value
-----------------------------------------

The planted G2A bias fault (one mirror unit in place of five) gave a model ENOB of 7.74 bits at tt, because the model added the mean of the six held-residue steps of ``amp_gain`` to every residue. On the transistors the step depends on the kick that the S/H bottom plate gives RES at R0: -255 mV and +204 mV for the 2 V kicks, under 1 mV for the others. The model now takes a share of the kick (S/H bottom plate at the last sample against RES) and lets it recover with the G2A's own slew and tau until S1 opens, with the share and a static step fitted to the six steps. With the parameters of the same tt runs fitted again (``python3 -m model.model_enob --parameters``), the fault reads 3.97 bits and the sound design keeps 7.94 bits.

Amplifier hold step at low supply when hot
------------------------------------------

``amp_gain`` at the crossing ff_hot_low (ff, 3.0 V, 105 C) read hold steps of -0.30 mV to -0.51 mV on the extraction, while ff at 3.6 V read -0.13 mV to +0.13 mV. The channel charge of the S7 NMOS half grows with AVDD, because its gate swings to AVDD, while that of the PMOS half does not, so the old dummies (0.49 um NMOS, 1.25 um PMOS) cancelled S7 at one supply only. Each attempt below is an ``amp_gain`` run on the extraction with ``signoff sim crossings/crossings.toml amp_gain --corner C``:

1. NMOS dummy 0.55 um: -0.65 mV at ff and -0.85 mV at ff_hot_low. The wider NMOS dummy moved ff by -0.52 mV and ff_hot_low by -0.34 mV, so it takes out the supply dependence.
2. PMOS dummy 1.4 um alone: +0.40 mV at ff and -0.22 mV at ff_hot_low. The PMOS dummy moves both supplies by about +0.28 mV.
3. NMOS dummy 0.62 um and PMOS dummy 1.76 um, from the two slopes: -0.17 mV at tt, -0.07 mV at ss, -0.33 mV at ff, -0.25 mV at ff_hot_low and -0.12 mV at ss_hot.
4. PMOS dummy 1.81 um with the same NMOS dummy: the worst step is -0.10 mV at tt, +0.08 mV at ss, -0.24 mV at ff, -0.15 mV at ff_hot_low, +0.08 mV at ss_hot and -0.24 mV at ff_cold, and ``amp_offset`` reads +0.08 mV at tt and +0.09 mV at ff. These sizes are kept.

S/H gain and hold error at the hot crossings
--------------------------------------------

At AVDD 3.0 V and 105 C the ``sha`` gain at the high end was 55.4 dB (``sha_loop`` at ss_hot) and 51.0 dB (ff_hot_low). The old cascode bias diode (1.5u/4u at gm/ID 3) raised its VSG with temperature, so at a 2.5 V output the fold source took 0.44 V and left the output cascode 0.05 V to 0.07 V against a VDSAT of 0.23 V to 0.27 V, in triode. In a copy of the deck with an ideal cascode gate voltage, the old sizes reached at most 67.9 dB at ff_hot_low, because the VDSAT of the two devices used nearly all of the 0.5 V. The fold sources are now twice as wide (45u/1u fingers, with xmb3 and xmb5 scaled to keep 43 uA), and the output cascodes are 36u/1u. A 1u/1u diode at about 14 times the current density of the cascode puts 0.19 V to 0.33 V on the fold source, which follows its VDSAT over temperature. The wider output cascodes cost about 4 degrees of hold phase margin, and 0.86 pF of output compensation (from 0.6 pF) restores it.

The hold error at ff_hot_low was then 1.35 mV. The old design already read 1.11 mV there for a 2.0 V sample, where the gain had not collapsed. The S1 charge that reaches T depends on the source impedance behind B (1 kOhm for VIN, 200 Ohm for RES) and on the level, and the dummies had been fitted at tt, ss and ff only. With an ideal switch in place of S1, the error in a copy of the deck was within 0.22 mV at tt, which is the finite gain. S1 at half width (1u/2.55u) halves the spread and keeps at least 63 degrees of track phase margin. Its dummies (0.68u and 1.95u) were fitted by least squares on a copy of the deck cut to the four end levels, over tt, ss, ff, ss_hot, ff_hot_low and ff_cold. The supply current is unchanged (97.4 uA at tt). ``sha_loop`` now reads:

======================  ==========  ========  ==========  ============
Corner                  Hold error  Low gain  High gain   Phase margin
======================  ==========  ========  ==========  ============
tt                      0.335 mV    74.9 dB   72.8 dB     65.3 deg
ss                      0.346 mV    74.1 dB   72.8 dB     67.0 deg
ff                      0.330 mV    74.0 dB   73.8 dB     63.0 deg
ss_hot (crossings)      0.256 mV    76.0 dB   74.2 dB     64.7 deg
ff_hot_low (crossings)  0.305 mV    75.6 dB   73.9 dB     61.8 deg
======================  ==========  ========  ==========  ============

Supply switch dip at the clock edges
------------------------------------

With eight decoupling units (10.4 pF) behind the sequencer's supply switch, DVDD_CORE dipped 104.6 mV below DVDD at the clock edges of a conversion at ff, against the own row ``logic_switch_drop`` of 100 mV. Without decoupling the dip was 270 mV. The dip is the charge that the flip-flops and the clock tree draw at each edge, shared between the decoupling and the cells' own capacitance of about 4 pF; the switch resistance matters little over a few nanoseconds. Twelve units (15.6 pF) were estimated at 77 mV. ``signoff sim signoff/adc.toml pd --corner ff`` with twelve units reads 80.9 mV, with 0.47 uA of supply current with CLK stopped and 0.68 uA with CLK running, READY 1.58 us after the release and every line idle. The decoupling sits behind the switch, so it draws nothing in power-down. It discharges slowly through the sequencer's leakage, and reads 0.67 V when the stopped window of the bench opens; the switch's own leakage, which sets the DVDD current, hardly depends on that voltage.

Continuous integration over 30 minutes
--------------------------------------

The first whole ``.ci/run`` with the model, the logic and the faults took 2012 s on 8 cores, against 30 minutes. ``amp_gain`` runs 42 times in a sign-off run (three corners, 30 mismatch seeds, the two model benches at three corners, and the G2A bias fault at three corners), and its step ceiling of 0.5 ns made each run about 80 s on the schematic. The model benches also ran their block decks one after another, so the fault stage waited on the sum of them. The step ceiling is now 2 ns: against 0.5 ns at tt the gains agree within 1e-5, the hold steps within 1 uV and the residue 100 ns into amplify within 2%, in 40 s. The block decks of each model bench now run side by side, one ngspice each. ``model_enob`` at tt took 169 s before and 77 s after, with the same 7.945 bits, and ``model_agreement`` at tt reads 1.45 mV in 121 s. The whole ``.ci/run`` of commit 3d51a2b on a clean clone then took 26 minutes 47 seconds, of which ``signoff run signoff/adc.toml`` spent 1217 s on the rows and 237 s on the faults.

Continuous integration at twice the allowed CPU time
----------------------------------------------------

A clean clone of commit d614d91 took 27 minutes 27 seconds and 10622 s of CPU time (user plus system, children included) under ``.ci/run`` on an 8-core machine of the kind in the README's CI section, against an allowance of half that for every landing, and 27 minutes 13 seconds and 10795 s on the machine of that section. Its longest run was ``pd`` at ff, 1026 s and 1051 s. The time went into step ceilings and tolerances that no convergence check had chosen, and into simulated time that no figure read:

- ``amp_gain`` ran 45 times (33 in its own bench, nine in the model benches and their planted fault, three in ``signoff/amp.toml``), each simulating 8.2 us, the first microsecond of it idle, under a 2 ns ceiling with Gear at reltol 1e-4, about 50 s a run.
- ``pd`` simulated 12.55 us of the macro with the logic on the kit's cells: a release, a conversion, a power-down and 4 us of stopped and running clock, all at a charge tolerance of 1e-16 C.
- The macro decks ran Gear under a 2 ns ceiling at reltol 1e-3; ``function`` took about 15 minutes at tt.
- ``comp_offset`` took each of its 11 trials from 1.3 us of transient with a low decision first; several other block benches simulated the bias start-up and an idle stretch before their first edge.
- The model benches ran their block decks side by side (the note above), on cores that the sign-off run had already filled.

The fixes follow the plan's CI budget: the macro decks integrate with trapezoidal steps and KLU at reltol 5e-3 under an 8 ns ceiling; ``amp_gain`` starts each run from the operating point in reset, 5.9 us long, with trapezoidal steps at reltol 1e-4 under 8 ns; ``pd`` holds PD from the start and takes a microsecond each with CLK stopped and running, and a second deck, ``pd_release``, times the release on the logic and its supply switch alone; the comparator benches search the threshold with one decision a trial from the reset state; the block benches start from a checked operating point; and the model benches run their decks one at a time. Each setting passed the convergence check of the README but one, the S/H hold decks under 10 ns (the note "S/H hold error under a 10 ns step ceiling" below). The whole ``.ci/run`` of commit 85cc2e2 then took 17 minutes 16 seconds and 4557 s of CPU time on the first machine, and its longest run was ``function`` at tt, 317 s. With the S/H hold decks back at 5 ns, the ``.ci/run`` of commit 457c41f took 16 minutes 35 seconds and 4223 s of CPU time on the machine of the README, 39.1% of d614d91's there, and its longest run was ``function`` at tt, 268 s.

The note "Continuous integration over 30 minutes" above says that the model benches run their block decks side by side. They now run them one after another, because the sign-off run already gives each of its runs a core, and the figures of a bench do not depend on the order.

Release deck stopped at the clock edges
---------------------------------------

The release deck, which runs the synthesised logic, its supply switch and the level shifters without the analog part, stopped with "timestep too small" within a nanosecond of the release or of a CLK edge with ngspice's default charge tolerance of 1e-14 C, with 1e-15 C, at reltol 1e-4, with Gear or trapezoidal steps, with 20 fF on each input pin, and with a 20 ns step ceiling even at 1e-16 C. It runs at 1e-16 C under a 5 ns ceiling, as the earlier ``pd`` deck did, with trapezoidal steps, which took 2719 time points at ff where Gear took 4601. Each time point costs about 80 ms on the 2,900 transistors of the logic, so the deck took 255 s at ff in the ``.ci/run`` of commit 457c41f, above the plan's 3 CPU-minutes for ``pd`` and ``pd_release`` together; the two decks took 332 s there against the 1051 s of the single ``pd`` deck of d614d91 on the same machine.

Hold step at ff in the faster amp_gain deck
-------------------------------------------

With the faster ``amp_gain`` deck (trapezoidal steps at reltol 1e-4 under 8 ns, from the operating point in reset), ``amp_hold_step`` at ff reads -0.246 mV against -0.240 mV at d614d91, 6 uV apart where a tenth of the 0.06 mV margin is 6 uV. The difference is an error of the slower deck: the deck of d614d91 refined (Gear at reltol 1e-5 under 1 ns) reads -0.245 mV at ff, and the present deck refined (reltol 1e-5 under 4 ns) reads -0.245 mV too (``signoff sim signoff/adc.toml amp_gain --corner ff --samples=0`` on copies of the two commits, 2026-12-25). At ss and tt the two decks agree within 2 uV.

S/H hold error under a 10 ns step ceiling
-----------------------------------------

In commit 85cc2e2 the hold transients of ``sha_loop`` and ``model/decks/sha_hold.sp`` ran Gear at reltol 1e-4 under a 10 ns ceiling. ``sha_hold_error`` at ss then read 0.3076 mV in the ``.ci/run`` of that commit, against 0.3433 mV on the refined deck (5 ns, reltol 1e-5) and 0.3461 mV at d614d91: 36 uV low, where a tenth of the 0.35 mV margin is 35 uV. The coarser ceiling read the error low; which edge of the hold transient it under-resolved was not traced. Both decks are back at 5 ns (commit 457c41f), where ``sha_hold_error`` at ss reads 0.3388 mV against 0.3437 mV refined, and the two benches cost 153 s and the model benches 231 s and 292 s in the ``.ci/run`` of 457c41f, against 149 s, 245 s and 286 s at 10 ns in that of 85cc2e2 on the first machine.

Release deck stopped when its netlist was regrouped
---------------------------------------------------

``benches/logic_switch_fixture.sp`` repeats the part of ``top/adc8_cells.sp`` that holds the logic, its supply switch and the wire loads on its lines. Moved into one subcircuit that both files instance, with the same elements and values, ``pd`` at ff read the same 0.45475 uA and 0.67429 uA, but ``pd_release`` at ff stopped with "timestep too small" at node ``clk`` at 1.751 us (``signoff sim signoff/adc.toml pd_release --corner ff`` on the working tree after commit 9f024e8). Only the order of the elements changed, so the deck is at the edge of convergence at the CLK edges even at a charge tolerance of 1e-16 C (the note "Release deck stopped at the clock edges"). The fixture keeps its own copy of that netlist, in the order that converges, until the release deck converges with margin; that is still open.

Summing-node charge of the larger input pair
--------------------------------------------

The 160u/2u input pair (see "Amplifier offset with mismatch") puts about 0.7 pF of gate on x, which changes how the channel charge of S4 and S7 divides between x and their other side. On the schematic the hold step of ``amp_gain`` rose by about 0.37 mV at tt, 0.26 mV at ss and 0.58 mV at ff against the old sizes, and a copy of the tt deck cut to the first bit gave the same rise with only the pair changed (0.96 mV against 0.60 mV). On the extraction, with the old dummies, the offset of ``amp_offset`` was +0.41, +0.24 and +0.60 mV at tt, ss and ff, and the hold step +0.18 to +0.35 mV at tt, +0.14 to +0.27 mV at ss and +0.23 to +0.50 mV at ff. From the slopes of the earlier re-centrings, the S4 dummies were widened from 0.8u and 1.6u to 1.05u and 2.1u, and the S7 NMOS dummy from 0.62u to 0.66u. The extracted offset is now +0.02, +0.04 and -0.01 mV, and the hold step -0.09 to +0.09 mV at tt, -0.05 to +0.09 mV at ss and -0.15 to +0.13 mV at ff.

Input row of the larger pair
----------------------------

Drawn as five one-finger units a side, the 160u/2u pair had 32 um fingers, whose far ends lay more than 20 um from the tap strip below them, and ``make rules`` found 12 LU.b violations. Ten units a side bring each finger to 16 um. The longer row is centred on the x trunk, so it then pushed the tail past the west ring, which broke DRC there and shorted IBIAS to the substrate in LVS. The tail now sits east of the pair. Devices with long gates take fingers up to four times their length, which keeps the source row inside the width of the capacitor array (120 um with 172.8u/3u sources).

Amplifier loop bench stopped at ss
----------------------------------

With the new amplifier sizes, ``amp_loop`` on the extraction at ss stopped its amplify transient at 10 ps with "timestep too small" on vcm, as the old sizes had done on the schematic at ss and ff. The transient also stopped without the AC runs before it, and a 0.1 ns step or trapezoidal steps each cured some corners and broke others. It runs once a 1 GOhm resistor takes the place of the 1 GH inductor that gives the summing node its DC path. Copies of the tt, ss and ff decks ran with it for the old sizes on the schematic and for the new sizes on the schematic and on the extraction, with the same phase margins to 0.01 degree, because 1 GOhm is open beside the summing node's picofarads above a few hundred hertz.

VCM at the sample after the larger input pairs
----------------------------------------------

With the 176 um2 comparator pair and the 160u/2u G2A pair on VCM, the level prints of ``conversion`` at tt put VCM 2.9 mV off its quiet level 2 ns ahead of F0 (-2.91 mV to +2.45 mV over the bits of three conversions, against -0.19 mV to +0.19 mV with the old pairs), and 8.4 mV apart over the run at ss. R2 stayed clean. After each step of B and RES both pairs draw charge from VCM, and the gates of about 0.6 pF that they add to the 1 pF of decoupling slowed the 20 kOhm tap to a time constant of about 32 ns, so at F0 the tap had not recovered, and the S/H took the difference into its sample: in a copy of the deck that also records RES and VSH, the held sample stood up to 3.6 mV off the residue at tt, against 0.5 mV with the old pairs. Each pair alone moved VCM at F0 by up to 0.58 mV (comparator) and 1.7 mV (G2A). Runs with 0.5 pF of decoupling and without it read 1.7 mV and 0.5 mV at F0, but the deck without decoupling stopped with "timestep too small" at 18.3 us. Ladder segments of 10 kOhm (50 uA from REFH, 0.05 mW more) halved the tap's resistance and its time constant, and VCM was within -0.31 mV to +0.38 mV at F0 at tt. The segments kept the area of a 20 kOhm segment (2.83u by 107.5u), so that the taps matched as before, and the power-down switches were twice as wide, so that the switch resistance kept its share of the string. The two end segments were 0.25 um shorter, by the switch resistance of about 20 Ohm, because at full length ``ladder_tap_lo_mismatch`` read up to +2.007 mV at 3 sigma with the taps 0.5 mV off centre. With the shorter ends the taps read -1.46 mV to +1.43 mV (1.0 V) and -1.08 mV to +0.97 mV (2.0 V) at 3 sigma over 30 seeds, and ``pd_current`` at ff read 0.458 uA to 0.677 uA, against 0.455 uA to 0.674 uA before. The comparator and the G2A then returned to their first pairs for one commit ("Comparator offset with mismatch", "Amplifier offset with mismatch"), and with them the ladder returned to its 20 kOhm segments for commit dccd5d7. Commit c965093 takes the larger comparator and the 10 kOhm segments back, with the G2A of attempt 5 there.

Reference buffer margin with the far-plate switch open
------------------------------------------------------

From F2 to the next R1, and while the far plate sits on VXH, ``refbuf_lo`` holds VXL behind an open S5l with only its wiring and the switch junctions on OUT. ``refbuf_loop`` had kept its far-plate switch closed in every loop case, so its lightest case still carried 1 pF. With the switch held off, ``refbuf_lo`` had 45.5, 38.4 and 51.7 degrees of phase margin at tt, ss and ff, crossing over at 60 MHz to 70 MHz. Above the nulling zero the loop gain of a Miller stage levels off at gm1 (Rz - 1/gm2), which the 29 kOhm resistor held at about 2, so with no capacitance on OUT to roll it off the loop crossed unity only where the parasitic poles had taken the phase. ``refbuf_hi`` kept 72 degrees or more there. The attempts were judged with AC decks that copy the loop cases of ``refbuf_loop`` (switch open, switch closed at 0 pF and at 1.5 pF) at tt, ss, ff and the crossings, and the kept design with ``refbuf_loop`` itself:

1. The nulling resistor alone, from 11.6 kOhm to 29 kOhm. At 23 kOhm the open case had 71.6 degrees or more, but the 1.5 pF case had only 60.8 degrees at ff and 60.4 degrees at ff, 3.0 V, 105 C. At 20.6 kOhm the open case rose to 88 degrees or more and the 1.5 pF case fell to 56.7 degrees.
2. A capacitor on OUT, so that the switch never leaves it bare, with the resistor retuned and 0.5 pF to 1.5 pF across each mirror degeneration resistor. 1 pF on OUT with 29 kOhm gave 60.4 degrees at 1.5 pF, and 1.95 pF or 4 pF fell below 60 degrees at ff. The best combination (25.8 kOhm, 0.73 pF on OUT and 1.5 pF across each degeneration resistor) held 62.2 degrees at worst over ss, ff and the two ff crossings, and others lost the open case at ff, -40 C (54.9 degrees to 57.7 degrees).
3. An RC from OUT to VSS, 11.6 kOhm of rppd and 1.35 pF of cap_cmim, with Cc and the nulling resistor unchanged. Above the RC corner of 10 MHz the resistor divides the plateau of the loop gain by about 3.5, below unity, and at DC it draws nothing. ``refbuf_lo`` then holds 89 degrees or more with the switch open and 71 degrees or more at 1.5 pF at tt, ss and ff, and 70.4 degrees or more at the crossings. Kept.

The RC slows the far plate at ss, 105 C, where ``refbuf_settle`` reads 0.15 mV for ``refbuf_lo`` against 0.02 mV before (0.3 mV allowed); 1.95 pF with the same resistor had read 0.27 mV. The conversion and the active power at tt, ss and ff and the buffer offsets over 30 seeds are unchanged, except that the two new devices, drawn ahead of ``refbuf_hi`` in ``refbuf_offset``, moved its seeds, and its row now reads -2.37 mV to +3.14 mV at 3 sigma. The open-switch case first had no operating point at ff, -40 C, because the far plate floated behind the open switch, so the bench gives it 1 GOhm to VCM.

Amplifier reset loop on the real references
-------------------------------------------

``amp_loop`` had taken VXH and VXL from ideal sources through 100 Ohm and reset the amplifier with the far plate on VXL only. With the ladder and both buffers in their place, and a reset case for each reference, the reset loop with the far plate on VXH had 59.9 degrees at tt and 55.7 degrees at ff, and 53.1 degrees at ff, 3.0 V, 105 C. In reset the 1 pF of 2C hangs on the summing node and reaches VX through S5h or S5l. Above its own loop bandwidth the buffer's output impedance rises to about 3 kOhm at 55 MHz, where the reset loop crosses over, so the far plate no longer loads RES and the crossover moves out. With ideal references the same corner had 62.5 degrees, so the buffers cost about 10 degrees and the amplifier itself had little to spare. In AC decks that copy the reset case, the RC of ``refbuf_lo`` on both buffers gained only 2.7 degrees (55.8 degrees at ff, 3.0 V, 105 C), and plain capacitors of up to 4 pF on VX took the buffers' own margins below 60 degrees. The attempts on the amplifier were each drawn, extracted and judged with ``amp_loop`` at tt, ss, ff and the crossings, and with a copy of the ``conversion`` deck that reads RES 2 ns ahead of F3 and of the next F0 over bits 1 to 7 of three conversions, because a change must not worsen the listed ``macro_hold_step`` by over a tenth:

1. A third 0.5 pF load-compensation unit on RES. Every configuration held 63.3 degrees or more at every corner and crossing, but the residue's move from F3 to F0 at ss grew from -1.12 mV to -1.24 mV, because the larger load slows the recovery of RES from the S/H kick at R0.
2. A 0.4 pF unit, with the RC of ``refbuf_lo`` added to ``refbuf_hi`` as well. The reset loop held 63.0 degrees at ff, 3.0 V, 105 C, but ``conversion`` stopped with "timestep too small" on node refh at 17.4 us at tt and at 15.3 us at ss, as a copy of that deck with a 0.35 pF unit added to the earlier extraction had done at ss.
3. The 0.4 pF unit alone. Every configuration holds 63.8 degrees or more at tt, ss and ff and 61.5 degrees or more at the crossings (reset onto VXH at ff, 3.0 V, 105 C). The residue's move reads -1.17 mV to +0.93 mV at ss and -0.22 mV to +0.75 mV at ff, against -1.12 mV to +0.90 mV and -0.24 mV to +0.74 mV before, ``amp_hold_step`` 0.13 mV to 0.197 mV, the gain 1.9994 to 1.9997 and the offset with mismatch -1.57 mV to +1.33 mV. The conversion and the active power are unchanged. Kept.

Function deck over ten minutes on a slower machine
--------------------------------------------------

On an 8-core Intel Xeon machine at 2.0 GHz the ``.ci/run`` of b97aa53 took 34 minutes and 9812 s of CPU, 47.8% of the 20525 s that d614d91 took there, but its ``function`` run at tt took 692 s, over the 10 minutes that one run may take. The benches ran about three times as long as on the AMD EPYC machine of the earlier runs, and the ``function`` deck of 079d02b took 664 s at tt on the Intel machine too, so the overrun is the machine's and not the change's. The deck is not yet cheaper, and the item stands in ``signoff/pending`` (``ci_longest_run``).
