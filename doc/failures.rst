Design failures
===============

Each entry is a failure met while the blocks were designed and integrated, with its cause and the fix that was made.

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

The whole-macro decks start in power-down, where every switch is open and the capacitor plates between open switches have no DC path. ngspice found no operating point (NaN on every node) and its transient fallback failed too. The sign-off options add ``rshunt=1e12``, a 1 TOhm conductance from every node to ground, which gives those nodes a DC level. It adds at most a few nanoamperes to the supply current at 3.6 V, which makes the power-down figure slightly pessimistic.
