Design review
=============

The plan of adc8 was reviewed before design work by working concrete cases through it. Each finding below had a failing case, and the plan was changed to remove it. The last column names the test or sign-off row that covers the finding in this project, or says plainly that the part is not built yet. Rows DR1 to DR8 come from the first review of the plan, rows DR9 to DR11 from a second reading of the plan and the specification, rows DR12 to DR17 from the review of the first converter and of the plan for closing the corners and drawing the amplifier, rows DR18 and DR19 from the logic leakage estimate and the review of the split control logic, row DR20 from the review of the ``pd`` bench's release, rows DR21 to DR25 from the review of the plan for accuracy over mismatch, CI cost and the drawn core, and rows DR26 and DR27 from a review of the buffers' load cases and of the references in the amplifier's reset loop.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - The far plate joined VX a half-clock before the charge was fixed, so a buffer that just met a 200 ns settling line was 0.67% of its step short and an input of 2.30078125 V read 232.
     - p_ref closes at R1 from the stored decision, so the buffer and the reset both get 250 ns. The buffer is timed at R2 for the worst 1.5 V step.
     - ``refbuf_loop`` prints ``farplate_error_mv`` at every corner. The ``conversion`` row converts the centre of code 230.
   * - DR2
     - high
     - Opening S6 at F3 left signal-dependent charge on the floating far plate, a gain term of 0.09% to 0.25% that a reading at 200 ns never sees.
     - The top-plate switch S7 (p_top) cuts X from 2C at F3, a half-clock before S6 opens. Its own charge is signal-independent and joins the amplifier offset.
     - Row ``amp_hold_step`` on the ``hold_step_mv`` of ``amp_gain`` at every corner (budget 0.3 mV), on the extracted amplifier, with dummies on S7. The model comparison is not built yet.
   * - DR3
     - high
     - The score code + 0.5 - x spends half an LSB on quantization, so a one-LSB error target was twice what the rows allow.
     - The converter's own DC error target is 3.9 mV, split in the error budget. The input is taken when S1 actually opens.
     - ``conversion`` and ``function_tt`` rows. ``tests/test_measure.py`` checks an ideal quantizer (within 0.5 LSB) and a one-LSB shift (caught).
   * - DR4
     - high
     - pd_ana changed only on clock edges, so a chip that gates CLK with PD left the macro biased at about 380 uA.
     - PD forces pd_ana and every switch line asynchronously. Only the release is synchronised.
     - ``pd`` stops CLK at the PD edge. The logic bench that checks every line with the clock stopped is not built yet.
   * - DR5
     - medium
     - The logic runs in d_cosim and draws nothing from DVDD, so its leakage of about 0.17 uA is missing from the power-down figure.
     - The ``pd`` deck includes the synthesised control netlist from the kit's cell SPICE once the flow exists.
     - Not built yet. The ``pd_current`` row stays pending for this reason.
   * - DR6
     - medium
     - START before READY was undefined, and a START held through release would sample before the bias settles.
     - START is ignored until READY, which follows the WAKE_CYCLES parameter.
     - ``wakeup`` and ``wakeup_fast`` hold START high through release and fail unless the first sample is within one clock of 2 us and 1 us.
   * - DR7
     - medium
     - A deck with DVDD fixed at 1.2 V never drives 1.08 V into the shifters at -40 C.
     - Every deck takes DVDD from the corner's ``{dvdd}``.
     - ``tests/test_decks.py`` fails on any deck whose DVDD source is not ``{dvdd}``.
   * - DR8
     - medium
     - A typical gain error of 0.12% leaves the 0.3% mismatch limit 2.7 sigma away, so one of 30 seeds fails with about 10% odds.
     - Typical gain error at most 0.08% (DC gain at least 80 dB), or larger capacitor units.
     - ``amp_gain_mismatch`` row, 30 samples at tt, met in the sign-off run of the README (1.9964 to 2.0032).
   * - DR9
     - high
     - CLK may keep running in power-down. About 0.46 pF of clocked logic at 4 MHz and 1.32 V draws 2.4 uA against the 1 uA limit, and a deck that stops CLK never shows it.
     - A latch-based clock gate at the CLK input of ``adc_ctrl`` closes while PD (or RST_N) is asserted. The ``pd`` deck measures with CLK stopped and again with CLK running, and both figures are judged.
     - ``pd`` prints ``supply_ua`` for both windows. The logic's own current is counted only once the synthesised netlist is in the deck (DR5).
   * - DR10
     - high
     - PD falling just after a CLK edge, with READY on the eighth edge, rejects a START at 2.0 us and accepts it only at 2.25 us, and the wake-up row never notices a late start.
     - WAKE_CYCLES counts the two synchroniser stages and is 7 by default (3 for the 1 us deck), so READY is high by the seventh edge and a START at the eighth, 2.0 us after release, is taken. Both wake-up decks drop PD 5 ns after a CLK edge.
     - ``wakeup`` and ``wakeup_fast`` fail unless START is taken by 2 us or 1 us after release. Rows ``wakeup_start`` and ``wakeup_fast_start`` bound ``first_sample_us``.
   * - DR11
     - high
     - Each OTA holds part of the time without its next stage (the S/H before S6 closes, the amplifier before S2r closes), so a load-compensated OTA may have about 31 degrees of phase margin there while a bench with the load passes.
     - Each OTA is checked in every hold case with the next stage connected and disconnected, and the lowest margin is judged.
     - ``sha_loop`` and ``amp_loop`` print ``phase_margin_deg`` for both cases. The case held for the amplifier (57.3 degrees at ff without Cs), and a second 0.5 pF compensation unit at RES fixed it.
   * - DR12
     - high
     - The loop gain of ``amp_loop``, ``sha_loop`` and ``refbuf_loop`` was derived from a closed-loop response with the feedback factor taken at one frequency, which the switch resistances make fall with frequency.
     - Each loop is broken with Middlebrook's double injection (a series voltage and a shunt current in two AC runs), and the amplify case is cross-checked with the overshoot of an 8 mV step at each corner.
     - ``amp_phase_margin``, ``sha_phase_margin`` and ``refbuf_phase_margin`` read from the broken loops through ``measure/loopgain.py``, whose tests (``tests/test_loopgain.py``) check a loop with a known margin and a factor of two in gain. ``amp_loop`` prints the overshoot beside the margins.
   * - DR13
     - high
     - A bench cannot split a node inside a cell that the sign-off supplies, and the extracted ``amp`` takes no internal source, so the loop of DR12 had no place to be broken.
     - ``amp`` (OUT and RES), ``sha`` (OUT and FB) and both buffers (OUT and FB) bring the OTA output and the feedback side out as two ports, which ``adc_core`` joins.
     - The loop benches inject between the two ports. The LVS of the drawn ``amp`` in ``signoff/amp.toml`` matches both pins.
   * - DR14
     - high
     - ``amp_gain`` and ``sha_loop`` drove their switch lines from ideal sources, with a 2 ns gap between lines that the macro moves on one edge.
     - Block benches drive every line from a DVDD-level edge through 3 kOhm and ``lvlup``, and lines that change on one edge share that edge.
     - ``amp_gain``, ``amp_offset``, ``sha_loop``, ``comp_check``, ``comp_offset`` and the step cases of ``refbuf_loop``. The amplifier hold step got worse at ss with the real edges and was closed with S7 dummies and more slew current (``doc/failures.rst``).
   * - DR15
     - high
     - A configuration of kind analog fails a row whose bench holds a listed cell without a layout, and ``amp_gain`` holds ``bias`` and ``lvlup``.
     - ``signoff/amp.toml`` lists ``amp`` alone. ``amp_gain`` includes ``cells/bias.sp`` and ``cells/lvlup.sp`` itself, and ``signoff/adc.toml``, which lists them, drops those copies.
     - ``signoff run signoff/amp.toml`` judges ``amp_gain_extracted`` at tt, ss and ff.
   * - DR16
     - high
     - 0.6 fF from the X group (X and the 2C top plates with S7) to RES lowers the gain by 0.12%, the whole margin at ss.
     - The X group is routed on its own metal above the plates, clear of RES, the far plate, VSH, VX and the switch lines.
     - ``layout/check_coupling.py`` bounds each coupling from the X group to those nets at 0.3 fF on the extracted netlist (``make coupling``), and ``amp_gain_extracted`` judges the gain.
   * - DR17
     - medium
     - 30 seeds of ``comp_check`` would cost about two hours of CPU, and its 6 mV ramp was too narrow for a 1.3 mV sigma.
     - Offsets over seeds use short benches of their own with a range of at least 5 sigma.
     - ``comp_offset`` (a threshold search over +-20 mV), ``refbuf_offset`` (an operating point) and ``amp_offset`` (one bit of 850 ns), each at 30 seeds in the rows ``comp_offset_mismatch``, ``refbuf_lo_offset_mismatch``, ``refbuf_hi_offset_mismatch`` and ``amp_offset_mismatch``.
   * - DR18
     - high
     - The logic netlist in the ``pd`` deck. The kit's Liberty stops short of ff at 105 C. The kit's cell SPICE at ff, 105 C and 1.32 V gives 42 nA to 59 nA for each sg13g2_dfrbp_1, so the 49 flip-flops of the first logic leak about 2.5 uA against the 0.94 uA that the analog part leaves, and cutting the 20 half-clock flip-flops would still leave about 1.5 uA.
     - The logic is split into an always-on slice (clock gate, release synchroniser, output clamps) and a sequencer behind a supply switch that opens in power-down. The switch is eight 10u/0.45u sg13_hv PMOS with 15.6 pF of decoupling behind it (``cells/logic_switch.sp``), and the sequencer's reset is held until the second clock edge after the release.
     - ``pd`` on the synthesised netlist (``make synth``, ``top/adc8_cells.sp``) read 0.47 uA with CLK stopped and 0.68 uA with CLK running at ff in ``signoff sim signoff/adc.toml pd --corner ff`` on commit 40eda29, with READY 1.58 us after the release and every line idle. With twelve decoupling units behind the switch, ``logic_switch_drop`` reads 80.9 mV against 100 mV in the same bench at ff (see "Supply switch dip at the clock edges" in the failures notes).
   * - DR19
     - medium
     - Review of the split. The stock OpenROAD flow builds ``adc_ctrl`` flat on one supply, so its layout has neither the switched supply nor the header, and a net held high in power-down (gclk with CLK stopped high, or D) could feed the switched rail through a P+ diode in a switched row, such as an antenna cell (1.95 uA in a plain ngspice deck of the review). DOUT and DONE also read 0 from PD onwards, where the first logic held DOUT.
     - The switched supply is built and judged in the ``pd`` deck's netlist only. The power domain, the header cells and the placement rule for cells on the crossing nets are not in the flow, and stand as an open item in ``signoff/pending``. The datasheet states that DOUT must be read while DONE is high.
     - ``pd`` with the synthesised netlist, the pending item ``logic_power_domain`` and the datasheet's pin table.
   * - DR20
     - low
     - For one clock after the release, pd_ana is low while every switch line is still clamped low, because pd_ana follows the first synchroniser stage and the clamps the second. The analog blocks are then biased with every switch open: the S/H and the G2A have no feedback and their outputs run towards a rail, and the sampling capacitor floats. The plan has no case for this window, which lasts 250 ns.
     - Kept. The window gives the bias one clock more to settle before the first sample, and it ends in the idle state, in which the S/H tracks VIN and the G2A is reset, so both recover from any rail long before the first sample. Releasing the clamps one stage earlier would hand the lines to the sequencer within a few nanoseconds of its supply returning, when a release falls just before a CLK edge.
     - ``wakeup`` and ``wakeup_fast`` at tt, ss and ff run through the window on d_cosim with the same logic, and their first conversion after 2 us and 1 us meets the ``wakeup`` and ``wakeup_1us`` rows in the ``.ci/run`` of commit 3d51a2b. ``pd`` counts the idle lines once the sequencer's reset is released and after READY (``pd_release_idle``).
   * - DR21
     - high
     - The plan held the DNL within 0.5 LSB by meeting the block offset rows. A comparator offset Vc alone gives a DNL of about Vc/LSB at the 127/128 transition, so the 4 mV row is 0.51 LSB, and with the other sigmas of the plan and a gain sigma of 0.073% the mean plus 3 sigma of the worst DNL is 0.59 LSB. A bench that combined each seed's block decks would not stand for one die either, because separate decks under one seed draw the same random sequence.
     - No bench combines one seed's block values. ``make mismatch`` fits a mean and sigma to each block's 30 seeds in the sign-off run, draws 1,000 dies independently from one fixed seed and converts a slow ramp through the model on each. DNL within 0.5 LSB at 3 sigma needs a comparator sigma of 0.8 mV or less and a gain sigma of 0.05% or less.
     - ``make mismatch`` on the sign-off run of ``.ci/run``, with its figures in the datasheet's accuracy table, and ``tests/test_mismatch.py`` (the fit, missing codes from a comparator threshold 2 LSB off, the worst die in both orders, and a missing or garbled ``values.csv``, a missing or garbled sample log, or a block with fewer than 30 values). The S/H offset (``sha_offset``) and the three ladder taps (``refbuf_offset``) run over 30 seeds in the rows ``sha_offset_mismatch`` and ``ladder_tap_*_mismatch``.
   * - DR22
     - high
     - The buffer remedy moved the input pair nearer weak inversion at a fixed GBW. The slew is I_tail/Cc = 2 GBW/(gm/ID), so a gm/ID of 15 in place of 6 cuts it by 2.5, and after a 1.5 V step the far plate misses VX at R2 by 6.7 mV at code 230 at ss.
     - The pair grows in area at about the present gm/ID, and I_tail/Cc stays at 15 V/us or more at ss.
     - The input pairs grew at about their gm/ID (``refbuf_lo`` 48u/3u at gm/ID 8, ``refbuf_hi`` two 8u/8u units a side at gm/ID 6), with I_tail/Cc at 15.2 V/us and 15.5 V/us at ss with wcs capacitors, and TAPL and TAPH are decoupled by 1.95 pF each. In the ``.ci/run`` of ac70c6f, ``refbuf_loop`` printed the far-plate error at R2 after the worst 1.5 V step at 0.16 mV at most (``refbuf_settle``) and the far plate's slope at 114 V/us or more (``refbuf_slew``, at least 15 V/us) at tt, ss and ff, and ``conversion`` at ss converted the centre of code 230 to code 230 with the far plate within 0.029 mV of its VX at R2 in every bit. The slope includes the charge shared at the switch when it closes, so it reads well above I_tail/Cc. Both offset rows stay unmet (``signoff/pending``).
   * - DR23
     - high
     - G2A offset storage with the RES plate at VCM during reset dumps up to 0.5 pC into the VCM tap in every bit, a step of hundreds of millivolts on its 1 pF of decoupling, which leaves about 0.5 mV referred to the input at R2.
     - That form of offset storage is dropped. The G2A offset is cut at its fold sources and sinks where the ss headroom allows, and no remedy switches charge onto the VCM tap.
     - The G2A has no offset storage. ``conversion`` prints VCM, both ladder taps, both VX levels and the far plate 2 ns ahead of F0 and R2 of every bit at tt, ss and ff (``measure/taps.py``), with the spread of each level over the run. Those prints showed that the larger input pairs of the comparator and the G2A, which switch no charge, still drew enough from VCM to leave it 2.9 mV off at F0 at tt on the 20 kOhm ladder (``doc/failures.rst``, "VCM at the sample after the larger input pairs"). A ladder of 10 kOhm segments cured that. In the ``.ci/run`` of ac70c6f, with both larger pairs, the 10 kOhm ladder and the tap capacitors of the buffers, VCM read -0.59 mV to +0.49 mV from 1.5 V at F0 and -0.07 mV to +0.01 mV at R2 over tt, ss and ff. The S/H and the held residue both take VCM as their reference, so the move at F0 largely cancels in the held sample. The G2A offset is cut at its fold sources and sinks (``amp_offset_mismatch`` met), with more fold current so that the residue recovers from the larger comparator's load by F0 (``doc/failures.rst``, "Amplifier offset with mismatch"; ``signoff/pending``, ``macro_hold_step``).
   * - DR24
     - high
     - The macro decks were budgeted in minutes of one machine, but d614d91 took 358 CPU-minutes and failed on a ``pd`` time-out on one 8-core machine and 182 CPU-minutes on another. The ``function`` run alone took about its whole allowance on the slower machine.
     - Budgets are ratios to d614d91 measured side by side on one machine: the whole ``.ci/run`` at most half its CPU time, and no run over 10 minutes. ``pd`` splits into a power-down deck and a release deck, and no bench raises its ``minutes``.
     - The two clean-clone runs of ``.ci/run`` in the README's CI section, with their CPU time, the machine and the longest run: 10795 s for d614d91 and 4223 s (39.1%) for 457c41f on one machine, whose longest run was ``function`` at tt, 268 s.
   * - DR25
     - medium
     - Locked limits files had been drafted for all four blocks to be drawn, but the specification names a row only for the buffers' stability, and a locked comparator or ladder row would turn the project's own figures into limits that nobody can mend.
     - Locked limits files for ``refbuf_lo`` and ``refbuf_hi`` only. ``comp`` and ``ladder`` get rows of their own, unlocked, once drawn. The lock is copied before any run.
     - ``signoff lock`` passes with the copy of ``refbuf_lo.limits.toml`` and ``refbuf_hi.limits.toml`` committed, and every ``signoff run`` checks the lock.
   * - DR26
     - high
     - With S5l open, ``refbuf_lo`` had 38.4 degrees of phase margin at ss.
     - An RC on its output damps the loop.
     - ``refbuf_loop`` breaks each buffer's loop with its far-plate switch open (``refbuf_phase_margin``).
   * - DR27
     - high
     - With the far plate on the real VXH buffer, the G2A reset loop had 53.1 degrees at ff, 3.0 V, 105 C.
     - A 0.4 pF load unit on RES.
     - ``amp_loop`` resets onto each real reference (``amp_phase_margin``).
