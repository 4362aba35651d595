Design failures
===============

Each failure met while the channel was built is kept here with its cause and its fix. Figures marked as recorded
are from ``runs/blocks.txt`` (``make blocks``, 2026-12-20) or the sign-off run kept in ``runs/signoff_first_cut.md``.
The others are from the one-off testbench runs that each note describes, at the typical corner unless a corner is
named.

Difference amplifier latched at power-up
----------------------------------------

With the supply ramped from 0 V and both outputs starting at 0 V, the outputs of a version without start-up devices
stayed at 7 mV (typ) and 12 mV (slow_cold). R_F held the inputs near the outputs, the NMOS input pair stayed off, the
first-stage outputs stayed at VDD and the PMOS second stage never turned on. Two NMOS devices now share the input
tail with their gates at VDD/2 (XM3 and XM4 in ``diffamp_ota``). While the inputs sit below VDD/2 they carry the
tail current into the first-stage outputs, and the CMFB, which drives the whole PMOS load, turns the loads off, so
the first stage pulls down and the outputs rise. The startup bench ramps the whole channel in 1 us and in 100 us and
fails unless both outputs and the supply current reach their operating values.

Offset sweep by operating points stalled
----------------------------------------

The first trim bench swept the 128 ATRIM codes with one operating point each. Every operating point needed gmin
stepping, and one of them had not converged after a minute. The codes are now stepped as one staircase in a single
LO-off transient, so every step starts from the settled one before. A DC sweep of one code source decoded into the seven pins was tried in
between, and it was worse: its first point fell back to a transient operating point and a sample took about six
minutes with 20 samples sharing 8 cores. The bench fails if a step has moved by more than 50 uV in its last 5 ns. Steps of 40 ns with 2 ns edges failed that check at slow_hot, where the MSB step was
still moving by 88 uV, so each code is now held for 50 ns.

Long PWL lists cut short by alter
---------------------------------

The staircase was first loaded with ``alter @va0[pwl] = [...]``. ngspice cut the longer lists short without a
message, so ATRIM0 and later ATRIM1 stopped moving part of the way through the sweep, and the largest step read
5.4 mV. The staircase is now written into the deck, and each pin has a DC source in series that sets the fixed code.

Parameters in braces inside a B-source
--------------------------------------

The BPSK source was written with ``{1-mode}*(...)``. ngspice evaluated the braced term and dropped the product, so
the carrier-alignment run saw no RF and chose a random carrier phase. B-source expressions now use the parameter
names without braces, and a small deck confirmed that ``alterparam`` and ``reset`` change them.

Carrier phase of the BPSK run set with the wrong sign
----------------------------------------------------

The alignment run measures the output for a carrier at 0 and at 90 degrees, and the BPSK run then sets the carrier
phase for the largest output. The sine part of that phase was taken with the wrong sign, so the carrier stood 81
degrees off and the eye read 9.1 mV at typical and 2.4 GHz with an aligned swing of 30 mV. With the sign mended the
eye is 60.2 mV there (sign-off run of 5ce69fd).

Comparison signs in control expressions
---------------------------------------

``<`` and ``>`` in a ``let`` line are read as redirections in ngspice's control language. The decks use ``lt`` and
``gt``.

Tight tolerances slowed every transient
---------------------------------------

``method=gear reltol=1e-4`` made a 150 ns LO-on transient of the whole channel take 96 s. With the default
tolerances and 20 points a LO period it takes 34 s, and the LO-on offset moved by less than 5 uV. The option was
dropped. It is kept in mind for 'timestep too small' failures, which have not been met.

Combiner RF gain below plan
---------------------------

The combiner gives an RF gain of 2.3 from its common node to the detector gates with the LO present, against the
planned 3, and the RF at the detector gates is 19.5 mV at -30 dBm instead of 30 mV (recorded, 0.9 GHz). At 1.2 V there is no
room for a 0.3 V drain swing above the tail, the degeneration drop and the pair's saturation voltage. The detectors
still give more beat current than planned (5.3 uA at 0.9 GHz against 3.5 uA, recorded), so the baseband output is
above plan at typical. The gain is left as it is for the first cut.

LO level after the buffer at 2.4 GHz
------------------------------------

lobuf gives 66 mV per side at the combiner gates at 2.4 GHz and code 127 (recorded), against a budget of 75 to
95 mV. The
single-pole lag alone gives 0.87 of the direct amplitude at 30 degrees, and the input and output poles take about
as much again between 0.9 and 2.4 GHz. The combiner tolerates it in this cut: its smallest side current stays above
half its bias. The buffer will get more gain at 2.4 GHz when the corners are closed.

Virtual grounds above VDD/2
---------------------------

The NMOS input pair of the difference amplifier had no tail headroom with its inputs at VDD/2 on a 1.08 V supply.
A PMOS source now drives 30 uA into each virtual ground through R_F, which lifts the inputs about 0.15 V above the
output common mode. The detector replica was sized for 0.6 V at its output and now sees about 0.75 V, which moves
the quiescent net detector current by about 1 uA, the same in both detectors.

Amplifier output common mode collapsed at ss with fast passives
---------------------------------------------------------------

At ss, 85 C and 1.08 V with fast passives, a crossing outside the locked corners, the difference amplifier settled
with both outputs at 0.17 V and its inputs at 0.33 V. The CMFB pair had its gates at 3/4 VDD, which left the diode
load of its reference side only 0.14 V of drain voltage, so that side went into triode and the CMFB could no longer
turn the first-stage loads down. The sense node and the CMFB reference now sit at 0.65 VDD, and a resistor from the
sense node to VSS keeps the sense gain at one half, so the common-mode loop keeps its phase margin (48 degrees at
fast_cold). The outputs now sit 15% above VDD/2 at that crossing, which is still outside the project's own window
of 10%, and the row stays on the pending list.

A first attempt moved the gates of the start-up devices XM3 and XM4 from VDD/2 to VDD/4, so that they could not take
the tail from the pair. It broke start-up: the startup bench printed settle_us as failed at typ, slow_hot and
slow_cold, because the latched inputs sit near 0.33 V, above VDD/4, and the devices no longer acted. It was undone
before the CMFB levels were changed.
