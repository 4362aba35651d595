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
first-stage outputs stayed at VDD and the PMOS second stage never turned on. Two NMOS devices (XM3 and XM4 in
``diffamp_ota``) now share the input tail. While the inputs sit below their gate level they carry the tail current
into the first-stage outputs, and the CMFB, which drives the whole PMOS load, turns the loads off, so the first
stage pulls down and the outputs rise. The startup bench ramps the whole channel in 1 us and in 100 us and fails
unless both outputs and the supply current reach their operating values.

Second DC state of the difference amplifier
-------------------------------------------

The gates of XM3 and XM4 first sat at VDD/2. Every whole-channel testbench then needed gmin or source stepping for
its operating point, and at slow_cold both failed and ngspice fell back to a transient operating point. A DC sweep
of VDD on the whole channel showed why: from about 0.3 V up to between 0.70 V (fast_cold) and 0.86 V (slow_cold) of
supply the amplifier held a second state with its outputs near 0.1 V, and the sweeps up and down differed by up to
0.47 V. VDD/2 is below the NMOS threshold there, the tail had collapsed and the CMFB held the loads at the small
current that XM3 could pull. Newton's continuation from zero followed that branch and lost it at its fold. The
start-up gates now sit on a copy of the bias diode plus about 0.1 V (XMU, XRU1 and XRU2), which conducts from a low
supply on and still sits 0.13 V under the inputs at ss, -20 C and 1.08 V, and XM3 and XM4 are as wide as the input
pair. The sweeps up and down now agree within 0.2 mV at every corner, and no testbench falls back to a transient
operating point. Removing the VDD/2 tap also removed the gate capacitance that had held the CMFB reference at AC,
and the common-mode margin at fast_cold fell to 46 degrees, so the reference now has its own capacitors (XCR1 and
XCR2). The operating points of the beat bench at typ, slow_hot and fast_cold still need gmin or source stepping,
which completes. A test gate held at a fixed level removed the fold at every corner, so that is numerical, not a
third state. These figures are from DC sweeps and signoff sim runs of the loop, startup and beat benches at the
four corners.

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
-----------------------------------------------------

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
half its bias. The corners did not change the buffer, so the budget is still missed and is on the pending list.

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
sense node to VSS keeps the sense gain at one half.

The outputs then still sat 15.3% above VDD/2 at that crossing and 9.2% at ff, 85 C and 1.08 V, and the start-up
testbench failed at both, because it wants the outputs within 5% of VDD/2. The constant-gm bias gives about 13 uA
there, so the long mirrors need 0.24 V of drain voltage, and the CMFB diode left only 0.36 V for the CMFB pair and
its tail. The tail XM14 fell out of saturation and lost part of its ratio while the input tail kept its own, so the
CMFB pair carried 64 against 53 uA and held 40 mV between its gates, 80 mV at the outputs. XM10 and XM11 are now 1.5
times wider, for a lower gate voltage, and XM14 is 5% over its ratio, which centres the output at both temperature
ends. The common mode is within -1.6% to +2.2% at every locked corner and crossing, and the start-up passes at every
crossing (``runs/crossings.txt``). The common-mode margin fell by 4 to 5 degrees, to 49 degrees at fast_cold.
Doubling the pair and the PMOS mirror instead gave 1.2% but only 37 to 39 degrees of margin.

A first attempt moved the gates of the start-up devices XM3 and XM4 from VDD/2 to VDD/4, so that they could not take
the tail from the pair. It broke start-up: the startup bench printed settle_us as failed at typ, slow_hot and
slow_cold, because the latched inputs sit near 0.33 V, above VDD/4, and the devices no longer acted. It was undone
before the CMFB levels were changed.

Degenerated detector tried and dropped
--------------------------------------

To make the conversion gain a ratio of resistors, a detector with a wide short M5 (30u/0.15u) over a 1.8 kohm
source resistor was simulated before any layout. Its beat current was 1.0 to 1.9 uA per detector against the 2.5
to 3 uA planned, and its offset over the beat (three sigma of the LO-on offset current of 20 samples over twice the
beat) was 0.84 to 0.97 against 0.64 to 0.70 for the first cut. M5 sat in weak inversion at its 10 uA quiescent
point, so its gm times R_S was about 0.5, the body effect made its large-signal slope about 1/(2.8 kohm), and the
kit's 2 nm length error per device is worth about 2 mV of threshold at 0.15 um. The review of the change found the
same by hand. The square-law detector was kept, with more gate area at a longer length.

Offset before trim over the corners
-----------------------------------

The first attempt gave M5 four times the gate area at the same W/L (12u/0.6u). The offset at fast_cold and 0.9 GHz
fell from -37.7 mV to a span of -28.1 to 21.8 mV (mean and three sigma of 20 samples, ``runs/offset_attempts.md``),
still over 25 mV. A one-off run with mismatch left on one block at a time (the kit's per-device ``mm_ok``, 20
samples at fast_cold and 0.9 GHz) gave the LO-on offset sigma as 5.5 mV from the detectors, 4.1 mV from the combiner,
2.0 mV from the amplifier, 1.2 mV from lobuf and 0.9 mV from the balun. Of the combiner's part, 3.8 mV came from its
PMOS load sources alone. At 0.13 um their output resistance is about a fifth of the S1 and S2 load and moves with
the kit's 2 nm length error, so the LO gain of the two sides differs and the detectors rectify the difference. The
second attempt doubled their length to 0.26 um, which also raised the combiner's gain by about 20%, and spent that
gain on the offset by giving M5 a lower W/L at the same area (10.4u/0.7u). The span became -15.4 to 19.7 mV on the
extracted core, with the weakest baseband output unchanged.

f_LO ripple at the output
-------------------------

The detectors' rectified current carries the LO frequency in antiphase, and the output ripple at 0.9 GHz was
1.1 mV at typical and 1.9 mV at fast_cold on the extracted core, over the 1 mV budget. The capacitor across the two
filter inputs (XCV3) went from 1 pF to 4 pF, which brought the ripple to 0.82 mV at typical and 1.36 mV at
fast_cold, with the loop's margins kept (loop bench, differential 82 to 91 degrees, common mode 54 to 65 degrees).
A 300 ohm filter resistor as well gave 1.17 mV at fast_cold but took the baseband bandwidth to 18 MHz at slow_hot,
under its 20 MHz, and was taken back. Two RC sections (154 and 108 ohm, with C_F at 1.35 pF to hold the
bandwidth) gave 0.89 mV at fast_cold as the beat testbench then printed it, but the trim testbench's staircase no
longer settled to 50 uV within its 40 ns hold at slow_hot and fast_cold (0.053 and 0.062 mV), so that filter was not
kept (``runs/diffamp_attempts.md``). A version with every filter capacitor across the inputs gave 1.03 mV and made
the LO-on settling worse (see below). The figure itself was wrong, as the next note shows.

Ripple figure held part of the beat
-----------------------------------

The beat testbench took the f_LO component over the last 20 LO periods, which hold no whole period of the 10 MHz
beat. The slope of the beat (2.3 mV/ns at fast_cold and 0.9 GHz) then added up to about 0.8 mV to the figure. Over
the whole beat period from 30 to 130 ns, which holds whole LO periods in both bands, the same runs read 0.57 mV at
fast_cold for the one-section filter (``runs/diffamp_attempts.md``). The testbench now takes the ripple over that window, and the budget of 1 mV
is met at every corner with the one-section filter (``runs/baseband.txt``).

First core layout lost a quarter of the beat
--------------------------------------------

The first floorplan put the MIM capacitors in a row and ran every net on long Metal3 tracks across 330 um. The
extraction put 35 to 38 fF of wiring on S1 and S2 and 34 to 46 fF on the combiner gates, against estimates of 5 to
15 fF, and the extracted core gave 25 to 30% less beat current than the schematic. S2 carried 3.8 fF more than S1
and GN 12 fF less than GP. The core was placed again in one column on the symmetry axis, with each coupling
capacitor beside the device that it feeds and each pair of mirrored nets in a channel of its own. The loss fell to
16 to 20% (core_beat at 2.4 GHz, extracted against schematic, run with M5 at 12u/0.6u). With the final sizes S1 and
S2 carry 25.1 and 25.3 fF and GP and GN 19.2 and 18.9 fF (sign-off run of commit 7d9b9d2). Most of what is left on S1
and S2 is the drain metal inside the combiner pair and its load sources.

Kit limits met by the first layout
----------------------------------

The degeneration resistors were 0.48 um long, under the kit's 0.5 um minimum for rppd, so the PCell drew 0.5 um and
LVS failed. They are now 4.2u/0.5u, the same ratio. The 10 pF RF coupling capacitor was one plate of 6,724 um2,
over the MIM area limit (MIM.g), and is now two plates of 58 um. The kit's DRC deck also found the nBuLay of
neighbouring ntaps too close (NBL.b), notches at the guard ring corners (M1.b) and Via4 spacing (V4.b), each mended
in the layout script.

Recorded make targets cut at a comma
------------------------------------

The recipe of the recorded targets passes the command to a make function, which splits its arguments at commas. The
offset split's corner list ``typ,fast_cold`` was cut there, so the target ran one corner without mismatch. Corner
lists now come from variables, as the crossings target's already did.

Mismatch switched off one device shifts the next ones
-----------------------------------------------------

The kit's ``mm_ok=0`` stops a device from drawing its random numbers, so every device after it in the netlist gets
another draw. The offset split gives each device whose mismatch is switched off a twin on ground that keeps it, which
restored the later devices' currents exactly in a five-device deck. The one-off block split described above was run
before this was found, so its parts are each from their own draw, and only their spread is comparable.

Trim testbench shortening
-------------------------

The trim testbench took about 70 CPU seconds a run. Its operating points now skip gmin stepping, which failed on this
channel anyway and cost about 6 s each, and the staircase holds each code for 40 ns plus 2 ns for every bit that
switches, in binary order. Three other ways were tried and dropped. Stopping the LO-on run, changing the code and
resuming moved the trimmed offset by up to 0.046 mV, because the offset still drifts after 50 ns and a new code
rings for 35 to 45 ns. Smooth code edges without breakpoints let the simulator step over them, and the settling
check failed at two steps. Holds of 36 ns changed the chosen code of one sample at slow_hot. The bench now takes 37
CPU seconds a run at typical and up to 67 s at 2.4 GHz and slow_hot, against a target of 40 s, because each of its
two 50 ns LO-on runs at 20 points a period costs about 20 s and coarser steps move the offset by more than 0.05 mV.

Once the core was redrawn with fewer fingers (below), the LO-on runs and the channel testbenches went to 14 points a
LO period. Against 40 points, the LO-on offset of one sample moved by 19 uV at typ and 2.4 GHz and by 2 and 20 uV
at slow_cold in the two bands. Against 20 points at typ, the beat and the eye moved by less than 1% in both bands
(both lower), the f_LO ripple by 1.4%, the isolation by 0.4 dB or less, the compression figures by less than
0.001 dB, and the supply current not at all. An 8 ns time step for the LO-off staircase was tried and taken back. It took 13% of
the points away and moved the levels by 27 uV at the most against a 1 ns step (12 uV at 5 ns) at typ and slow_hot,
but in the sign-off run of commit a969ce7 ten of the 160 trim runs stopped at the settling check of code 1 (0.0501
against 0.050 mV at fast_cold), and the run took as long as with 5 ns. Three other shortenings were dropped. A first LO-on run of 30
instead of 50 ns, which only has to pick the code, read one slow_cold sample 1.3 mV off, so its code missed by more
than a step. Ten points a period at 0.9 GHz moved the offset by 43 uV at slow_cold. The KLU solver gave the same
figures but no gain on the beat testbench.

Offset split bench without a band
---------------------------------

The offset split has no row, so signoff passes no band to it and refuses ``--at`` for it. It takes the band on its
command line, as the drift testbench does.

Trim staircase unsettled at the hot crossings
---------------------------------------------

Run once at the crossings, the trim testbench stopped at two of them. At ff, 85 C and 1.08 V with fast passives the
operating point still moved 0.12 mV during the 10 ns that code 0 was held, and at ss, 85 C and 1.08 V with fast
passives the carry from 63 to 64 moved 0.051 mV in its last 5 ns against the 0.050 mV check. Code 0 is now held as
long as a one-bit step (40 ns), and each extra bit that a carry switches added 4 ns instead of 2. Both crossings then
ran (``runs/crossings.txt``). The first whole sign-off run after that (commit b701a9c) still stopped at one sample:
at slow_cold and 0.9 GHz the 63 to 64 carry of sample 20 moved 0.058 mV in the last 5 ns of its 64 ns. That carry
swings all seven bits at once, and the amplifier settles slowest at slow_cold (22 MHz). Each extra bit now adds 8 ns
(88 ns for that carry), and all 20 samples at slow_cold and 0.9 GHz then ran.

Loop margin read through a wrapped phase
----------------------------------------

With the planted fault that crosses the Miller capacitors, the loop testbench printed a differential margin of 358
degrees, because the loop phase at the crossing led by 178 degrees and the margin was taken as 180 plus the phase.
A leading phase at the crossing is now wrapped below zero, so the faulted loop reads -2.2 degrees and fails, and the
clean loop still reads 81 to 91 degrees.

Baseband output at ss with fast passives and 85 C
-------------------------------------------------

At the crossing of ss, 85 C and 1.08 V with fast passives the baseband output at 2.4 GHz is 7.6 mV with the core
extracted, under the 10 mV row (10.0 mV on the first cut's schematic). The LO path is weakest there: the balun gives
54 mV and lobuf 43 to 48 mV at the combiner gates at 2.4 GHz, against 73 and 66 mV at slow_hot, and the extracted
core loses about a fifth of the beat at 2.4 GHz. The case is kept as a row of ``signoff/crossings.toml`` at that
crossing and stays on the pending list until the LO path has more gain there. With the core redrawn in fewer
fingers it reads 8.0 mV (sign-off run of commit 887a2e3).

Extracted core slowed every channel testbench
---------------------------------------------

The extractor keeps every gate finger as a transistor of its own, so the first drawn core held 149 transistors
against 23 in its schematic, and every testbench that simulates it ran about twice as long as on the schematic. The
combiner pair and its load sources are now drawn in 8 fingers a device (6 and 8.5 um) instead of 16, and each dummy
is one finger instead of half a device, which leaves 100 transistors. With the same load on the machine, the 2.4 GHz
beat testbench then took 97 CPU s against 108 s, and a 20 ns LO-on run of the trim testbench 9.3 s against 13.3 s.
The tail source was tried at 10 um fingers too, but core_beat on the schematic then fell from 3.63 to 2.87 uA at
typ, so it keeps 36 fingers of 5 um. The pair and load sources at 8 fingers cost 1 to 2% of core_beat on the
schematic.

LO-on offset still settling after 50 ns
---------------------------------------

The trim testbench reads each LO-on offset over 40 to 50 ns after the LO is switched on. When the LO is switched on,
the detectors' rectified current moves the amplifier's input common mode, by about 110 mV at slow_cold. The input
nodes see the common mode only through R_F and about 6 pF of their own, which gives some 30 ns, and it rings. At
slow_cold and 0.9 GHz the offset of one sample read -3.09 mV at 50 ns, -2.70 mV at 100 ns and -2.85 mV at 200 ns. At
2.4 GHz the same sample read -3.12 mV at 50 ns and -2.98 mV at 80 ns. The untrimmed and the trimmed runs carry
nearly the same error, so the chosen code is off by it, and that sample's trimmed offset at 0.9 GHz is read about
0.25 mV lower than it settles. Waiting 200 ns would make the LO-on runs four times as long. The testbench has since
been changed to read at 180 ns and 120 ns after the code change, checked for settling (see the notes below).

The amplifier is not the main source. With an ideal amplifier and an ideal servo on the input common mode, the same
sample still read 0.13 mV off at 50 ns. The combiner's gate difference moves by about 0.2 mV between 20 and 100 ns
through its gate bias network (XRP and XCP, some 15 ns), so the LO difference between S1 and S2 grows from 442 to
666 uV, which the detectors rectify. At slow_cold the amplifier adds its own part, because with the LO on its
inputs sit only 25 mV above the gates of the start-up devices XM3 and XM4, which then carry part of the input
stage's current. A start-up level 73 mV lower removed that part, but the error at 50 ns stayed at 0.15 mV or more.
Capacitors across the inputs in place of those to VSS settle the input common mode in a few ns, but the amplifier
then answers with a larger differential transient (+0.63 mV at 50 ns). A two-section filter brought the worst error
at 50 ns to +0.21 mV but slowed the trim staircase (``runs/diffamp_attempts.md``). The cure is a faster bias network
at the combiner's gates, or a longer LO-on wait in the trim testbench.

Phase testbench as one staircase
--------------------------------

Stepping PTRIM through its codes in one transient, instead of one transient a code, gave wrong steps at the carries.
After 63 to 64 the direct pair of slice 6 is switched off, but its source node charges only through that pair's own
subthreshold current, from 0.30 V to 0.69 V in 35 LO periods against 0.91 V at the operating point. After 37 periods
the 63 to 64 step still read 0.243 degree against 0.226 from separate runs. The testbench therefore keeps one
transient a code from its own operating point, and was shortened by taking the phase over the second LO period at 20
points a period (every step within 0.003 degree of the former six periods at 40 points, at the four corners).

Trim register loaded a word after an empty frame
------------------------------------------------

The first register toggled its frame flag on every rising csn edge, and the first sck edge of a frame restarted the
bit count when the flag differed from the one that the shift side had seen. A csn pulse with no sck edge toggled the
flag back, so the next frame counted on from the old count. A 32-bit frame after an empty frame was then dropped,
and a 1-bit frame, an empty frame and a 31-bit frame loaded a word (the pins took PTRIM 89 and ATRIM 113 in the
self-checking testbench). The rising csn edge now sets the flag to the opposite of the one that the shift side has
seen, so every frame restarts the count whatever came before. The testbench keeps both sequences, which missed 8
checks before the change and none after it (one-off runs of the logic testbench on each version).

Register in d_cosim never reset
-------------------------------

With rstn low from time zero, the register in d_cosim never left its unknown state and the trim pins stayed at 0 V.
The Icarus side sets every input before the register's processes wait on them, so the register sees no falling
rstn edge. The mixed-signal testbench therefore pulses rstn low from 2.5 to 5 ns. A separate operating point before
the transient hung ngspice with d_cosim in the circuit, so the reference channel with static trim pins sits in the
same transient instead of a second run. Gmin stepping failed at every corner and took half of each run, so the deck
goes to source stepping at once, which gave the same figures in 21 s instead of 35 s at typ (one-off runs of the
testbench).

Frame timing of the trim register in the flow
---------------------------------------------

In hand runs of the flow script, csn first had a clock of 40 ns at 50% duty. OpenSTA times csn as data from that clock's own edges, so its falling
edge at 20 ns left 5 ns for the path to sdo, and setup slack was 3.6 ns. csn is now a clock of two sck periods, high
for one and low for one, so each of its edges lies one sck period from the nearest rising sck edge, which is the least
that the frame timing allows. The count registers then missed hold by 0.002 ns, because csn reaches them through
inverters that the clock tree placed under csn's own leaves, and the hold repair stopped at 0.001 ns. The frame
timing keeps csn one sck period away from any rising sck edge, so a hold multicycle of one period from csn to sck
states it. The hold slack is then 0.09 ns at the fast corner (the flow testbench run once on commit 32c47cd).

Balun current set by its mirror's headroom
------------------------------------------

At 1.08 V the balun's replicas sit at 0.91 to 0.92 V, which left the PMOS mirror (9 um by 1 um) 0.16 V of drain
headroom, so it ran in triode, and the 1 um by 1 um diode pulled its own gate down to 0.19 V at ss with fast passives
and 85 C. The replica there got 41% of the highest bias current of all corners, and the balun gain fell to 0.57
against 0.91 at fast_cold with the same passives. The baseband output at that crossing was 8.0 mV at 2.4 GHz. The
mirror is now built of 4 um by 0.5 um units, and each balun load is an rppd beside a PMOS held on by its gate at VSS,
whose output resistance follows the NMOS gm over the corners (about 360 ohm at typ, 600 ohm at the slow, hot corners
and 210 ohm at fast_cold). A lower shunt (XRSH 15 um) lowers the swing at the pin, so the common-gate device keeps at
least 0.52 of its mean current at slow_cold. With this balun alone the crossing read 10.07 mV and the locked rows
held, with the baseband output at slow_hot 2.4 GHz rising from 12.0 to 14.0 mV (``runs/lo_path_attempts.md``, three
attempts).

LO window at the combiner gates
-------------------------------

The LO at the combiner gates is planned at 75 to 95 mV at every corner, band and PTRIM code. Within one corner, code
127 at 2.4 GHz is 0.65 to 0.78 of code 0 at 0.9 GHz, while the window leaves 0.79, so no load or bias setting meets it.
The RC lag costs 0.84 to 0.87 and code 0 loses 13 to 23% from 0.9 to 2.4 GHz, most of it in lobuf. The PMOS loads of
the balun made that loss 3 to 5 points worse at slow_hot and slow_cold. The buffer and the balun need more bandwidth
with the combiner gates as their load, and the budget stays on the pending list (three attempts in
``runs/lo_path_attempts.md``).

Model high with one complex RF gain
-----------------------------------

The first model gave the combiner one complex RF gain to each drain and read 0.57 dB above the transistors at typ
(one-off runs of the model testbench at typ while the model was built, as are the other figures of this note).
Under the LO, RF in phase with the LO is compressed by it and RF in quadrature is not, so the combiner's RF gain now
has a direct part and a part mirrored about the LO phase, both taken from block runs with coherent RF at 0, 90, 180
and 270 degrees. With the amplifier fitted as a second-order section and a real pole, the error fell to +0.26 dB.
The block phasors were first read by resampling the waves at 14 points a LO period, which lost 1.7% of amplitude.
They are now read on the simulator's own points, which left +0.18 dB at typ.

BPSK bits decided before they reached the output
------------------------------------------------

The first stretch run through the model (the bpsk testbench at the four corners, before the balun was mended)
decided each bit at the centre of its transmitted interval and counted 667
errors in 10,000 bits at slow_hot and 11 at slow_cold, with none at typ and fast_cold. The amplifier delays each bit
by 7 to 12 ns over the corners, about a third to a half of a bit at 40 Mb/s. Each bit is now decided at its centre as
it reaches the output, after the amplifier's low-frequency group delay from the model's own parameters, and no bit
is in error at any corner.

Model testbench interfaces
--------------------------

Icarus refuses functions with output arguments and a case statement on strings, so the model uses tasks and a table
of names. Verilator's $sscanf returns -1 when the line ends inside a conversion, so a third word on a parameter line
is looked for apart. ngspice's ``.noise`` stopped with "no data saved" after a ``save`` command, so the model
testbench runs it after ``delete all``.

Sign-off run over 30 minutes
----------------------------

With the model, the register and the flow added, the sign-off run of commit 65917bf took 31.4 minutes and 224 CPU
minutes. The model was built by Verilator in every run of the model and bpsk testbenches (about 12 s each), and the
row model_output was judged by the whole model testbench, so its planted fault reran the transistor beat at every
corner after all other testbenches, for 168 s. The model is now built once a run by ``make model``, which took the run
of commit bc2a078 to 30.2 minutes, and model_output has a testbench of its own without the transistor beat, which
took the faults to 60 s and the run of commit c0e215b to 27.4 minutes with the same figures.

Isolation at 0.9 GHz read across the LO switch-on
-------------------------------------------------

The isolation testbench ran 25 ns and read the leak over the last 20 LO periods, which at 0.9 GHz begin 2.8 ns after
the LO is switched on. A run of 80 ns at typ read the leak over 8-period windows ending every 10 ns: 114 uV at 10 ns
and 51.0 to 51.9 uV from 20 ns on at 0.9 GHz, against 112 to 116 uV throughout at 2.4 GHz. A window from 12 ns
still read 3 of 6 mismatch samples at 0.9 GHz unsettled, and runs of 160 ns showed their leak within about 3% of its
end from 40 to 50 ns on. The window of 20 periods now starts 50 ns after switch-on, and its last 10 periods must
agree with the 10 before within 3%. Moving the end of the run by less than 1 ns moved the halves of a 40 to 90 uV
leak by up to 10%, a few uV, which is the resolution of the simulator at the RF pin, so the check has a floor of
15 uV, 0.5% of the leak at the 30 dB row. Six samples at typ then pass in both bands.

Model's detector currents read before they settled
--------------------------------------------------

The model's front-end run held each RF phase for 5 ns and read the phasors and detector currents over the last 2 ns.
A check of each reading against the 2 ns before it found the detector currents of the RF segments still moving by
4.7% at slow_cold and, with 8 ns segments, by 2.0% at typ and 1.6% at fast_cold. The detector's DC follows each step of
the RF phase through its gate bias, in some 7 ns. The RF segments are now 12 ns long, where the worst move is 0.71%
(fast_cold), and the check fails the model testbench above 1%. The front-end run grew from 60 to 116 ns, about 11 s
of CPU more a run.

Pause and resume of ngspice disturb the LO-on offset
----------------------------------------------------

The trim testbench reads the untrimmed offset, changes the code and reads the trimmed offset in one LO-on run, which
it pauses at each read (``stop when``, ``resume``). A first version extended a read that had not settled by pausing
again every 10 ns. Against an uninterrupted run of the same sample (slow_cold, 0.9 GHz, sample 1), one pause and resume
at 60 ns moved the offset by up to 42 uV over the next 20 ns and left 3 uV at 140 ns, and pauses every 10 ns added up
to 91 uV. A read is now taken once at a fixed time and fails the run if it has not settled, and a run pauses once.
A DC sweep of one code source decoded into the seven ATRIM pins was tried again for the LO-off sweep, on the present
channel. Every code fell back from source stepping to a transient operating point, and the first sample had not
finished 39 codes after 12 minutes, so the sweep stays a staircase in one transient.

Common-mode loop on the combiner's drains cost beat
---------------------------------------------------

A loop that set the combiner's PMOS load sources from the common mode of S1 and S2 (23 kohm sense resistors, a ladder
on VDD, an error amplifier driving PB, the gate-bias replica on a diode of its own) held the drains at 7/15 of VDD
with 87 to 91 degrees of margin. The beat fell by about 7% at every corner whatever drop was set, to 12.93 mV at
slow_hot and 2.4 GHz, because the sense resistors and their long stubs from the bias row load S1 and S2. Over 10
mismatch samples at slow_hot the beat spanned 10.07 to 13.79 mV, against 11.8 to 16.0 mV over 20 samples without the
loop, so the load current was not the main term of that spread. The loop was not kept (``runs/combiner_attempts.md``).

No fixed lift serves the amplifier's tail with the LO on
--------------------------------------------------------

With the LO on, the detectors draw 16 to 32 uA more from each amplifier input at 0.9 GHz, so the inputs fall by 54 to
85 mV and the tail XM5 keeps 1.2 mV of VDS - VDSAT at slow_cold. A lift four times as strong put the pair in triode
with the LO off at typ and slow_hot and took the baseband output at slow_hot to 9.80 mV. A resistive lift with wider
output devices held the tail over 100 mV at the four corners but not at ss with fast passives, 85 C, at 0.9 GHz
(96.3 mV), and raised the LO-off inputs so far that the ATRIM MSB source and the detector's M6 left saturation. At
slow_hot the tail needs the LO-on inputs at 0.743 V or more, M6 needs the LO-off inputs at 0.777 V or less, and the
LO-on fall is 54 mV, so no lift meets both. The row amp_headroom stays on the pending list
(``runs/diffamp_lift_attempts.md``).

LO-on trim step differs from the LO-off sweep
---------------------------------------------

The trimmed offset read with the LO on at the chosen code was compared with the untrimmed offset plus the LO-off
sweep's step to that code, on ten samples at slow_hot, slow_cold and fast_cold. The two agreed within 15 uV in half
of them and differed by up to 0.38 mV in the others (slow_hot, 0.9 GHz, code 63, across the 63 to 64 carry). The
DAC sources sit on the amplifier inputs, whose level falls when the LO is switched on, so the LO-on step differs
from the LO-off one. The trimmed offset is therefore read with the LO on, never added up from the sweep.

LO-on tail outside the combiner
-------------------------------

The trim testbench's LO-on offset of mismatch samples moved by 0.1 to 0.3 mV between 50 and 200 ns. Five variants of
the combiner's gate bias (a stiffer replica, a faster loop, XCBN at a quarter, the gate resistors halved) left the
tail of 35 to 45 ns unchanged. A probe of the same run found the amplifier's input common mode falling from 607 to
522 mV with a time constant near 40 ns, as the detectors' LO-on draw charges some 7.5 pF a side through R_F, and a
smaller tail of about 50 ns remains when that common mode is made faster. The trim testbench now reads the untrimmed
offset 180 ns after the LO is switched on and the trimmed offset 120 ns after the code change, which costs CPU time
(pending list). A fixed limit on the last 20 ns of a read (20 uV) failed 5 of 20 samples at slow_cold and 0.9 GHz at
180 ns, although the same reads agree with reads at 200 ns within 0.032 mV (``runs/trim-settling.txt``), so the read
is judged by the residual that its last two steps leave. The same tail moved the output level by 0.4 to 1.6 mV across the beat testbench's window of 30 to 130 ns at
the four corners, and by 5 to 6% of the beat in 4 of 10 mismatch samples at slow_hot and 2.4 GHz. The beat testbench
now checks that drift against 5% of the beat and reads one beat period later, from 60 to 160 ns.

ATRIM reference that follows the detector gain
----------------------------------------------

The trimmed offset was expected to drift in proportion to the trimmed amount, so an ATRIM current that falls with
the detector's K was built (replicas of M5 at fixed gate steps, -0.46 to -0.53%/C). It met its slope and its LSB
window but took the drift row from 22.9 to 26.8 uV/C. Over 15 samples the untrimmed offset at code 64 drifted by
-18.7 to +14.8 uV/C whatever its own size, and the worst sample of every attempt was one that the trim leaves at code
64. The drift is the core's own, and no ATRIM reference was kept (``runs/atrim_reference_attempts.md``).

Model's PTRIM segments read before lobuf settled
------------------------------------------------

With the settling check on the model's block runs, the lobuf output in the PTRIM 127 segment still moved by 4.1%
over its last 2 ns at slow_hot, where lobuf needs about 6 ns after a code step, so the model testbench failed there.
The PTRIM segments now last 7 ns. A third RF level for the model's compression was first placed at -7 dBm, and its
detector currents moved by 1 to 2% between 2 ns windows at typ and slow_cold however long the first phase was held,
so the level is -10 dBm, where the RF equals the LO (``runs/model_compression_attempts.md``).

Compression read on the LO-on tail
----------------------------------

The compression testbenches read the gain over the beat period from 20 to 70 ns and checked it against the period
10 ns later. At slow_hot the two differed by 0.13 to 0.22 dB at every level, in both bands, against 0.05 dB, because
the output level still drifts with the LO-on tail. Both testbenches now read from 70 to 120 ns against 80 to 130 ns,
where the gain moves by 0.021 dB at most at typ and slow_hot. In the sign-off run of commit 45b2cce the gain at
slow_cold and 0.9 GHz still moved by 0.059 dB, and reading one beat period later gave 0.103 dB, so that residue rings
rather than decays. The check is now 0.1 dB, a tenth of the 1 dB fall that defines P1dB.

Loop testbench's operating point at fast_cold
---------------------------------------------

With the copies of the detectors at their LO-on draw on its inputs, the loop testbench's operating point failed at
fast_cold in the sign-off run of commit 45b2cce: Newton from the junction guess, gmin stepping and source stepping
failed, and the transient operating point stopped with a time step too small. Starting gmin stepping at once
(``option noopiter gminfactor=100``, as in the phase testbench) converges at the four corners, with 90.1 and 48.9
degrees at fast_cold.

Nested measure script lost its path in a clean clone
----------------------------------------------------

A measure script for the compression gain sourced ``tone.ngs`` and ``settled.ngs`` through a folder held in an
ngspice variable. It passed in the working tree, whose path is in lower case, and failed its known-answer deck in a
fresh clone under ``/tmp/ci.rOdi``, because ngspice lowers the case of a variable's value and looked for
``/tmp/ci.rodi``. The scripts now source no other script, and every deck sources each one by its literal path.
