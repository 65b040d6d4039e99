Design notes
============

Each note records a design failure met while the channel was designed, with its cause and the fix
that was made. Figures from before rx_core was drawn are from the schematic. Later figures name
their netlist: rx_core extracted (capacitance only) and every other block as its schematic.

LNTA gain stuck near 10 dB
--------------------------

The first lnta_fb gave about 10 dB from the RF pin to v1 at 6 GHz. Its 4 pF input coupling
capacitors lost 1.8 dB at the NMOS gate and 3.1 dB at the PMOS gate against about 1 pF of gate and
Miller capacitance. Both coupling capacitors were raised to 8 pF, which recovered about 1.4 dB.

LNTA input resistance near 32 ohm
---------------------------------

With 200 um and 400 um devices the input resistance fell to about 32 ohm. The devices were
shrunk to 150 um and 300 um at the same 6.7 mA, which kept gm near 110 mS and brought the input
resistance to 48 to 65 ohm over the corners.

LO chain without swing at the slow corners
------------------------------------------

At ss_cold and ss_hot the lo_drv output swung only from 0 to 0.38 V, because stages with a
fan-out of 2 to 3 could not finish an edge within half a 6 GHz period. Every stage now has a
fan-out near 1 with a PMOS to NMOS ratio of 2.3, and the enable NAND was enlarged while keeping its
input at about 25 fF for the 50 ohm LO source.

LO duty cycle distorted
-----------------------

The switch gates stayed above threshold for 65 to 70% of the period because the PMOS pull-ups
were weak. Rebalancing the PMOS to NMOS ratio brought this to 52 to 57%.

Fourier readings aliased
------------------------

ngspice's ``fourier`` command interpolates onto a 200-point grid, which aliased the 6 GHz ripple
into the 20 MHz baseband reading. The benches write linearised data and scripts/rx_tones.tcl takes
a single-bin DFT over a whole number of periods instead.

OTA unity-gain frequency too low
--------------------------------

The first tia_ota had omega_u near 2 pi 187 MHz, because its input pair ran at a gm/Id of 8. The
pair was widened to 160 um at L = 0.5 um and Cc set to 0.8 pF, which gives 390 MHz at tt.

TIA output common mode low at ss_cold
-------------------------------------

The output common mode sat at 0.467 V at ss_cold, because the PMOS loads were too weak and the
CMFB tail had no headroom. The loads and the CMFB pair were widened, and the CMFB tail got its own
reference at L = 0.5 um.

Parked TIA locked with its inputs near 0 V
------------------------------------------

In the parked state the operating point settled with the TIA inputs at 0.01 V and the outputs at
0.05 V, because the NMOS CMFB pair starves once VOCM drops below about 0.35 V. A PMOS half was
added to the CMFB, whose current sums to zero when the output common mode equals VOCM and which
keeps the loads under control when VOCM sags. scripts/tia_poles.tcl now fails a run whose
operating point lies outside the expected input and output levels, so a collapsed state cannot
pass as a loop without a crossing.

Parked state collapsing through the bias string
-----------------------------------------------

VICM and VOCM first came from one resistor string, with VICM at its foot. The parked TIA inputs
return to VICM through the test resistors, and each TIA input sits at VOCM minus the sink drop, so
VICM, VOCM and the input common mode formed a loop with a gain near 0.9. Small sink or mirror
errors grew about tenfold, and the parked inputs sagged to 0.08 V at ss_cold. VICM now has its
own 25 uA leg and 10 kohm resistor, and the VOCM string ends in an equal resistor of its own.

Loop margins read too high
--------------------------

The first tia_loop runs took the injected-current return as the current into the driver side of
the break. That flips the sign of the current ratio and gave 83 to 90 degrees of margin. With both
currents taken along the loop, as scripts/loop_pm.tcl defines them, the margins are 62 to 66
degrees in the mixer state.

I/Q gain mismatch read in a state the mixer never has
-----------------------------------------------------

The first iq_match took the transconductor currents from an .ac with the LO static. The switch
gates are AC-coupled, so in that state every switch sits at VGB, close to threshold, with an on
resistance in the kilohm range. The RF node then floats on the switches, and their mismatch
dominated: 0.82 dB worst of 20 samples. A 30 ns transient with the LO running was tried next, but
that is not the .ac measurement that the row defines, and it cost as much CPU time as the four
rx_tran corners. Each mixer RF node is now an rx_core tap port (RFI, RFQ) that the channel leaves
open. iq_match holds both taps at AC ground through 10 nF at their own DC level and reads each
transconductor current from an .ac at 6.02 GHz. The worst of 20 samples is 0.114 dB on the
schematic and 0.122 dB with rx_core extracted (iq_match, tt). The switching transient is kept as
the iq_switch bench (``make iq-switch``), for reading.

Test-mode I/Q mismatch from single rppd instances
-------------------------------------------------

The kit draws rppd sheet mismatch once per instance (1.5%, whatever the size) and 10 nm of width
and length. With R_F and R_T each one 1 um wide instance, the test-mode I/Q error reached 0.21 dB
in the worst of 20 samples. R_F and R_T are now four parallel 2 um wide units each, which brought
it to 0.03 dB. The VOCM replica string uses the same unit.

Mixer R_S measured through the test path
----------------------------------------

tia_loop read the TIA's source resistance in the test state, so the figure was the test resistor
measuring itself. The mixer's own R_S is now measured with the LO running: tia_poles holds the
TIA inputs at VICM plus or minus 10 mV and steps the differential voltage, first on I and then on
Q, so that the pull of one path on the other through the shared LNTA cancels in each difference.
Driving both steps at once had read I and Q 9% apart. A first version ran this transient inside
tia_loop, whose three copies of the front end made it more than ten times slower, so it became
its own bench. On the schematic the mixer R_S was 636 ohm at tt (601 to 730 ohm over the corners)
against 697 ohm for the test path. The test path read 751 ohm at first, because the I and Q
paths were injected together and share the tester's 50 ohm; they are now injected in turn.

Mixer R_S 24% lower once rx_core was extracted
----------------------------------------------

The extracted core adds about 30 fF at each mixer RF node and 73 fF on each transconductor
output (DI and DQ wiring and the coupling capacitor's bottom plate). At 6 GHz these discharge
through the switches every half period, so the mixer R_S fell from 636 to 484 ohm at tt
(tia_poles, rx_core extracted), against the 15% that was expected. The predicted Q fell from 0.77
to 0.72 and droop at 40 MHz rose from 0.74 to 1.05 dB at tt (rx_tran). R_T was re-sized to 419
ohm (four 2 um x 12.7 um units), so that the test path again equals the mixer R_S (483 against
484 ohm at tt, 541 against 549 ohm at ss_hot). C2 was raised from 0.8 to 1.0 pF to recover Q,
and C3 from 12.3 to 13.1 pF to move f0 about 3% down for rejection margin at ff_cold.

TIA phase margin lost to the smaller dC
---------------------------------------

With C2 at 1.09 pF the differential loop's margin in the mixer state fell from 61.8 to 55.4 deg
at ss_hot (tia_loop, rx_core extracted), because the zero of the feedback factor at
1/(R_F dC) moves up and gives less phase lead at the crossing. C2 was set back to 1.0 pF and the
Miller nulling resistor raised from 330 to 550 ohm, which moves the left-half-plane zero from
about 0.8 to 0.4 GHz, below the second pole. The worst margin is then 59.9 deg (ss_hot, mixer
state) and the common-mode loop keeps at least 64.6 deg.

Shunt inductor detuned by the drawn input
-----------------------------------------

The extracted core adds 39 fF on the RF pin and 136 fF on FBB, most of it the Metal5 bottom
plate of the 8 pF input capacitor. With L_sh at 0.91 nH the match moved to about 5.5 GHz: S11 was
-20.0 dB at 6.0 GHz but only -12.4 dB at 6.8 GHz (rx_s11, tt). L_sh is now 0.8 nH, which gives
-14.1, -27.0 and -15.6 dB at 5.2, 6.0 and 6.8 GHz at tt.

Conversion gain 2 dB lower on the extracted core
------------------------------------------------

rx_tran at tt gave 33.3 dB on the schematic and 31.3 dB with rx_core extracted. Most of the loss
is at V1, which carries 125 fF of wiring against about 0.3 pF of transconductor gates, so its
pole moves from about 4 GHz to below 3 GHz. Drain and source Metal2 running side by side along
every finger had first given V1 195 fF. The lnta cell now reaches each finger's bus through
Metal2 on one half of the finger only, which brought V1 to 125 fF and DI and DQ from 68 to 45 fF.

rppd without EXTBlock in Magic's GDS
------------------------------------

Magic writes rppd without the EXTBlock layer (111/0), so LVS saw no resistor. Each generated
rppd cell gets a MASKHINTS_EXTBLOCK property over its body and heads (the poly grown by 0.18 um,
short of its own guard-ring contacts, which Rppd.c would flag). The property does not survive a
save and reload of the .mag, so the layout is always drawn and written in one Magic session.

rppd implant lost on a second GDS write
---------------------------------------

The first rx_core script let each leaf script write its own GDS before the top cell was written
in the same Magic session. The second write gave every rppd cell about a third of its pSD, so LVS
found no rppd and the DRC deck flagged EXTB.c on every resistor. The leaf scripts now write GDS
only when run alone, and rx_core.tcl writes one GDS at the end.

MIM arrays and top-metal rules
------------------------------

A cap_cmim array drawn with the generator's nx and ny is joined only along its columns, so LVS
counted 12 capacitors for 8 units. Each array gets a TopMetal1 bar above and a Metal5 bar below
that join the columns. TopMetal1 must stay 0.6 um from a MIM edge (MIM.e) and 1.64 um from other
TopMetal1 (TM1.b), so straps onto the plate tabs are exactly tab-wide and cross plate edges at
right angles. Via4 must stay 0.81 um from the MIM (MIM.i), so each bottom plate is reached
through a Metal5 tab with its via outside the plate.

Generator details met in the leaf cells
---------------------------------------

A one-finger device drawn with its gate contact on one side only sits 0.095 um off its cell
origin, so a flipped copy is placed 0.19 um lower to line up the channels. A guard-ringed device
with one gate contact failed pSD.i and pSD.j, so guard-ringed devices keep both contacts. A
hand-drawn ptap ring whose Metal1 only covered the contact strip failed M1.c1 at its corners.
``load`` reads back an older .mag of the same name, so every script clears its cell first. The
generators' via landing pads are below the Metal2 minimum area until a wire joins them.

Same seed, different sample
---------------------------

The lnta_gm halves and the switches are one instance per finger in the schematic, as drawn, so
both netlists hold the same matched devices. Sample k is still not the same draw in both: the
extracted netlist lists its devices in Magic's order, and it holds lnta_fb as 90 finger devices,
so the kit's per-instance draws fall on other devices. Over 20 samples the two agree (worst
0.114 dB schematic, 0.122 dB extracted; sigma 0.026 and 0.033 dB, iq_match at tt). A failing seed
must be diagnosed on the schematic, where the devices have names.

Conversion gain close to the limit at ss_bcs_hot
------------------------------------------------

At the ss_bcs_hot crossing (ss, 1.08 V, 85 C, bcs passives) the gain was 28.6 dB on the schematic
core and 26.4 dB with rx_core extracted, 0.4 dB above the limit (rx_tran, crossed.toml). The bcs
rppd corner gives about 10% less R_F than the wcs paired with ss at the locked corners. The lnta_gm
bias reference was raised from 50 to 65 uA (bias block, XMGM1 and XMGM2 2.6 um wide), so each
transconductor carries 1.63 mA instead of 1.25 mA for 0.9 mW more. That bought only 0.6 dB
(26.95 dB at ss_bcs_hot, 28.8 dB at ss_hot), because the extra current mostly lowers the
transconductor's output resistance. A 33% larger R_F was also tried (with the input sinks at 150
uA and the VOCM replica re-scaled): it gives 2.5 dB more gain, but the differential margin in the
static-mixer state fell to 54.6 deg at ss_bcs_hot, below the 55 deg limit, and to 55.3 deg with
the output stage 30% wider, so it was not kept.

Margins short of the aim
------------------------

The extracted core leaves these margins at the worst locked corner: gain 3.1 dB (ss_hot, 3 dB
aimed at), droop 0.6 dB (ss_hot, 1 dB), rejection 0.8 dB (ff_cold, 1 dB), differential phase
margin 5.3 deg (ss_hot, 5 deg), and at the crossings gain 1.1 dB and phase margin 1.2 deg
(ss_bcs_hot). Before the TIA input stage was doubled for noise they were 2.8, 0.8, 1.0 and 4.9,
and 0.95 and 1.5 at the crossing (rx_tran and tia_loop, rx_core extracted). Droop and rejection share the spread of f0, about 39 to 64 MHz, which comes from
the RC corners and from omega_u moving by -24% and +34% with temperature. Gain and phase margin
trade against each other through R_F and dC. The gain lost on extraction sits mostly on V1, DI
and DQ (125 fF and 45 fF of wiring) and at the mixer RF nodes, so a tighter LNTA cell is the next
step for the gain margin.

Loop-bench operating points through the transient fallback
----------------------------------------------------------

In tia_loop, 8 of the 12 operating points of a run converge only through ngspice's transient
fallback, at tt as well as at the cold corners and crossings, and on the schematic core as before
the layout. signoff notes this, because such a point may leave a node floating. Moving the pole
fit to its own bench had dropped the only check of those points, so tia_loop again writes both
TIAs' input and output levels in every source state, and its post (scripts/tia_poles.tcl
-levels) fails the run if any lies outside 0.15 to 0.35 V at the inputs or 0.35 to 0.75 V at the
outputs. Every state passes at the locked corners and at ss_bcs_cold, whose outputs sit lowest
(0.408 V). Why the Newton iteration fails there has not been found.

A shunt of 1e12 ohm from every node to ground (``.option rshunt=1e12``) lets the test and parked
operating points converge by gmin stepping, and 1000 Newton iterations (``itl1=1000``) spare the
parked state at ff_cold its source stepping as well, so no tia_loop run at a locked corner falls
back to a transient operating point now. tia_loop also alters the AC magnitudes of its injection
sources in place instead of resetting the circuit for each of its four injections. On the banked
TIA at tt the old and the new deck read the same margins to the printed digits (64.005 and 72.231
deg) in 207 s and 48 s (signoff sim, loaded machine), and the ff_cold run with and without
``itl1=1000`` read 62.381 and 68.991 deg both.

Every one of a run's 15 operating points (one per source state and one before each of the four
.ac sweeps, which ngspice solves again) still failed its direct Newton attempt and ended in gmin
stepping, so ``itl1=1000`` alone spent 1000 iterations on each first. tia_loop at ss_bcs_hot took
160 s of CPU with ``itl1=1000``, 60 s without it, and 45 s with ``noopiter``, which goes straight
to gmin stepping. With ``noopiter`` and ``itl1=1000`` together the run at ff_cold took 36 s and
none of its points fell back to the transient, against 68 s and five fallbacks with ``noopiter``
alone. Every variant read the same margins to the printed digits (60.265 and 67.510 deg at
ss_bcs_hot, 62.381 and 68.991 deg at ff_cold, signoff sim, up to four runs side by side).

TIA input noise twice the stretch limit
---------------------------------------

The TIA's input-referred noise at 10 MHz read 12.7 nV/rtHz at tt and 14.3 at ss_hot against the
6 nV/rtHz of the stretch row (tia_noise). The bench still drove the TIA from 700 ohm, the test-path
value of the schematic core. With the mixer's own R_S on the extracted core (474 ohm at tt,
tia_poles) the same TIA reads 10.2 nV/rtHz at tt. The noise summary at that source gives the
input pair, its NMOS loads (flicker is a third of their share at 10 MHz) and the two 200 uA input
sinks in about equal parts. The sinks cannot be made much quieter, because their gm at a fixed
current is set by the overdrive, and the 0.25 V at the TIA input leaves no room for more. Three
attempts were made, each checked at tt with tia_noise, tia_poles and tia_loop before anything
else was run.

1. The input stage at twice its current and size (tail 800 uA, pair 320 um, loads 24 um) with Cc
   doubled to 1.6 pF, so that omega_u stays at 400 MHz: 7.95 nV/rtHz at tt, and the differential
   margin rose to 69.7 deg at tt and 65.4 deg at ss_hot. The wider pair's gate capacitance lowered
   the fitted Q from 0.80 to 0.725 at tt (tia_poles), which costs droop.
2. Attempt 1 with dC re-centred (C2 1.0 to 1.21 pF) and C3 13.1 to 13.5 pF: Q 0.794 and f0 49.3
   MHz at tt (0.796 and 63.5 MHz at ff_cold), 7.97, 6.93, 8.87 and 7.03 nV/rtHz at tt, ss_cold,
   ss_hot and ff_cold, differential margin 60.3 deg at ss_hot. This one is kept, for 0.9 mW more
   supply power.
3. Attempt 2 with the first-stage loads and the output stage at L = 0.4 um (widths doubled, so the
   mirror ratio holds) to lower their flicker noise: 7.54 nV/rtHz at tt and 8.28 at ss_hot, but the
   differential margin fell to 58.5 deg at ss_hot, because the larger output devices load the
   Miller node. It was not kept.

The stretch row stays unmet at 8.87 nV/rtHz (ss_hot). Halving the noise again would take the
input stage to about four times its first current and the sinks out of the signal path, which is
a different TIA.

Dead time taken from the switch gates
-------------------------------------

rx_ctrl waits a dead time between dropping one mode input and raising the other. lo_off runs the
channel with the LO at 6 GHz and drops LO_EN at 20 ns. At ss_cold, VGB falls below 50 mV 6.2 ns
later, and every switch gate falls below VICM plus 0.2 V within 4.3 ns, because the LO drivers
hold their outputs low and the gate coupling capacitors pull the gates down with them (lo_off,
rx_core extracted). The dead time stays at 4 CLK cycles (100 ns), 16 times the slower of the two.

Model gain 0.4 dB off through the test path
-------------------------------------------

The first model took the TIA's transimpedance, f0 and Q from the .ac through the test path and
the ideal 2/pi commutation of the tap current, and missed the transistor gain at 20 MHz by 0.38
dB at tt and 0.42 dB at ss_cold (model_check). The switching mixer is not the resistive source
that the test path is. Its source impedance at 20 MHz is lower, and its Norton current is well
below 2/pi of the tap current, because the RF node's capacitance is discharged through the
switches every half period and the LO edges are finite. model_check now reads both from one
transient with the LO running: the I baseband shorted by 100 nF gives the mixer's short-circuit
current per pin volt (0.42 of the tap current at tt, against 2/pi = 0.64), and current injected
into the Q TIA at 20, 40 and 60 MHz gives the TIA's transimpedance, f0 and Q with the mixer as its
source (Q 0.77 against 0.81 through the test path, at tt). The test mode keeps the test-path fit.
The worst error is then 0.12 dB (ss_hot), on the circuit before the TIA input stage was doubled.

Out-of-band IIP3 limited at the mixer RF nodes
----------------------------------------------

The out-of-band IIP3 is -5.9 dBm at tt against the 0 dBm of the stretch row (rx_iip3, rx_core
extracted, blockers at +180 and +340 MHz), and -6.8 dBm on the schematic core. The front end
alone, with the taps held at AC ground, compresses by 1 dB at 0.12 V at the pin (model_check at
tt), which puts its own IIP3 near +1 dBm, so the limit lies after the transconductors. rx_iip3 was
run on the schematic core at tt with the TIA inputs, the I mixer RF node and V1 probed.

1. C3 doubled: the blocker swing at the TIA inputs halved (25.6 to 15.1 mV at 180 MHz), but IIP3
   moved only from -6.84 to -6.73 dBm, and the swing at the RF node stayed at 93 mV per tone. The
   TIA input is not the limit.
2. The mixer switches, their LO drivers and the gate coupling capacitors at twice their size:
   the RF node swing fell to 55 mV per tone, IIP3 rose to -3.9 dBm and the gain rose by 1.35 dB
   (34.4 to 35.7 dB, schematic). This attempt was also drawn: each switch as eight interleaved
   one-finger devices (P N N P four times between dummies), the drivers at 12/28 um and the gate
   capacitors at 11.3 um, which widens rx_core from 341 to 371 um. With rx_core extracted it
   passed DRC and LVS and gave -2.8 dBm (rx_iip3, tt) and 1.3 to 1.4 dB more gain at every
   corner, for 2.2 mW more. The larger RF-node capacitance lowered the mixer R_S from 474 to 341
   ohm at tt (tia_poles), so droop at ss_hot rose to 2.75 dB. With C2 re-centred to 1.54 pF, droop
   at ss_hot came back to 2.28 dB with 30.9 dB of gain, rejection at ff_cold read 18.9 dB, and
   the differential margins were 60.3 deg at ss_hot and 57.2 deg at ss_bcs_hot (rx_tran and
   tia_loop, rx_core extracted). The other corners of rx_tran, the model, the mismatch run and
   the crossings were not run on that version at first. It was adopted later, after every row
   had been run (see "Mixer switches doubled" below), and the row now stands at -3.7 dBm.
3. The same at four times, with the LO pre-driver's last stage doubled: the RF node swing fell to
   32 mV, but V1 rose from 56 to 61 mV per tone, and IIP3 reached only -2.4 dBm (schematic). The
   transconductor input becomes the next limit, so switch size alone cannot reach 0 dBm. It was
   not drawn.

The switch on-resistance, with the transconductor's output swinging into it, limits the row.
Reaching 0 dBm would also need a lower LNTA voltage gain ahead of the transconductors, with more
transconductance to keep the conversion gain.

Mixer switches doubled
----------------------

The doubled-switch trial of the IIP3 attempts above is now the drawn core. Each switch is eight
one-finger devices interleaved P N N P four times between two dummies, each LO driver is 12/28
um (ng 4 and 8), and each gate coupling capacitor is 16 x 8 um (0.19 pF, twice the area), so
that the gate capacitor keeps the height of the old one. rx_mixlo grows from 91.2 to 110.6 um
and rx_core from 341 to 380 um. The larger RF-node capacitance lowered the mixer R_S from 474 to
340 ohm at tt (360, 375 and 341 ohm at ss_cold, ss_hot and ff_cold, tia_poles). dC was
re-centred for Q at that R_S: C2 went from 1.21 to 1.54 pF (32 um), which brings R_F dC back
to the value that gave Q 0.8 with the old R_S. R_T went from 419 to 276 ohm (four 2 x 8.3 um
units), so the test path reads 339 ohm at tt. The table compares the release before this change
(Magic's netlist, single switches) with the doubled switches (merged netlist, L_sh 0.9 nH), from
rx_tran at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - gain at 20 MHz, dB, before
     - 32.5
     - 31.6
     - 29.1
     - 34.7
   * - gain at 20 MHz, dB, doubled
     - 35.0
     - 34.1
     - 31.8
     - 37.2
   * - droop at 40 MHz, dB, before
     - 0.83
     - 1.57
     - 2.40
     - 0.03
   * - droop at 40 MHz, dB, doubled
     - 0.67
     - 1.32
     - 2.30
     - -0.19
   * - rejection at 200 MHz, dB, before
     - 22.6
     - 23.5
     - 26.0
     - 18.8
   * - rejection at 200 MHz, dB, doubled
     - 22.8
     - 23.7
     - 26.2
     - 18.9
   * - test-mode match at 40 / 200 MHz, dB, before
     - 0.13 / 0.18
     - 0.10 / 0.18
     - 0.20 / 0.32
     - 0.10 / 0.14
   * - test-mode match at 40 / 200 MHz, dB, doubled
     - 0.41 / 0.32
     - 0.31 / 0.27
     - 0.40 / 0.45
     - 0.39 / 0.24
   * - power, mW, before
     - 31.2
     - 22.8
     - 24.0
     - 38.6
   * - power, mW, doubled
     - 32.9
     - 23.9
     - 25.0
     - 40.8

About 0.8 dB of the 2.5 dB gain step comes from the merged netlist (see the note above) and the
rest from the switches. Out-of-band IIP3 rose from -6.8 to -3.7 dBm (rx_iip3 at tt, one
transient, merged netlist). The differential loop margins rose to 66.5, 62.1, 63.4 and 65.3 deg
at the four corners and 61.5 deg at the ss_bcs_hot crossing (tia_loop), because the lower R_S
lowers the loop's feedback factor and with it the crossover. At the ss_bcs_hot crossing rx_tran
gives 29.8 dB of gain, 0.03 dB of droop and 22.9 dB of rejection. The I/Q mismatch run gives
0.177 dB at worst over 20 samples (iq_match at tt). On the single-switch core three sets of 20
seeds had given 0.113, 0.174 and 0.148 dB on Magic's netlist and 0.171, 0.158 and 0.116 dB on the
merged one, so the step is within the spread of the seed sets. Every row holds at every locked
corner, so the change is kept.

The test-mode match grew, because the doubled mixer is a less resistive source than the test
resistor. At tt the RF path droops 0.67 dB at 40 MHz and the test path 1.08 dB (rx_tran), which
is the Q that the test path would give with about 400 ohm, while the step response in tia_poles
reads 340 ohm. R_T is kept at the measured R_S, and the match stays within 0.46 dB at the locked
corners and 0.68 dB at ss_bcs_hot against 1.5 dB.

The untrimmed output offset in iq_match grew from 2.3 to 18.7 mV to 3.4 to 38.6 mV. That run
holds the LO static, so every gate sits at VGB and the DC resistance across each TIA input is
that of the partly-on switches, which the doubled switches halve. The OTA offset therefore sees
a larger gain (1 + R_F/R_dc) in this state.

Merged fingers simulate with less gate capacitance
--------------------------------------------------

Magic extracts one device per finger, so rx_core's lnta_fb ran as 90 devices and each LO driver
as 12. scripts/merge_fingers.tcl now merges every parallel set of fingers back into the one
device that the schematic writes (w summed, ng the finger count, drawn junction areas and
perimeters summed) and keeps the matched one-finger instances apart. The channel's benches run
from that netlist (build/merged/rx_core.spice). rx_tran at tt took 899 s on Magic's netlist and
725 s on the merged one, both on a machine loaded with six to eight other jobs, so the merge buys
only about 20%. The devices of the channel fall from about 308 to about 204, but its nodes and
the 238 wiring capacitors stay.

The merge also moved the figures. On the single-switch core at tt the gain rose from 32.46 to
33.30 dB, and S11 at 5.2, 6.0 and 6.8 GHz went from -13.9, -29.5 and -15.8 dB to -9.3, -15.9
and -22.4 dB (rx_tran and rx_s11, tt). The kit's model gives each device an outer fringe
capacitance (cfrw = 2e-16/ng in sg13g2_moslv_parm.lib), so a device written with ng fingers
carries it once while the same fingers written as separate devices carry it once each. A
standalone ngspice run of lnta_fb's NMOS gave 122 fF of gate capacitance as one ng=30 device
against 180 fF as 30 one-finger devices, and 6 um of NMOS as one ng=6 device 26 fF against 36
fF as six devices (0.55 V on the gate, 6 GHz). The merged form is the device that the schematic
writes, so it is kept, and the shunt inductor was retuned from 0.8 to 0.9 nH for the lower input
capacitance. The schematic does not settle which of the two forms is closer to silicon.

model_check over its CPU budget
-------------------------------

The plan gave model_check up to 5 CPU minutes a corner. Its channel transient (30 ns to settle
and a 50 ns window at a 2.5 ps step, rx_core extracted) takes about 7.5 minutes alone, and the
mixer transient that sets MIX_GAIN, ZT_OHM, F0_HZ and Q, with the block runs and the model build,
brought a whole run to about 16 minutes at each corner (model_check, signoff sim). The mixer's
parameters already came from one transient, so there was no second run to drop. Folding the six
compression transients of the front end into one stepped run saved about 3 minutes but moved
V1DB_V at tt from 0.1185 to 0.1289 V with 1.5 ns of settling a level and to 0.1222 V with 6 ns,
because the slower part of the compression does not settle, so it was not kept. The mixer run
now settles for 30 ns instead of 10 ns (see the next note), which adds about 2 minutes. The
channel transient, the mixer transient and the front end share no results, so model_check now
runs them side by side, one ngspice each, while the test-path decks run, and a run takes about
as long as its channel transient.

CI over its 30 minute aim
-------------------------

A whole .ci/run in a fresh clone took 2406 s (40.1 minutes) on 8 cores with the doubled switches,
the merged netlist, the one-transient IIP3 and model_check's side-by-side runs. The spec check of
midband_rx took 1910 s and its fault runs 341 s. signoff starts the benches of a configuration
eight at a time in the order of the locked rows, so the four rx_tran runs (22 to 23 minutes each
under that load) and the four model_check runs (about 15 minutes) held every lane from the sixth
minute, and rx_iip3, whose row comes after model_agreement, started only after 20 minutes. The
unit tests also ran for 2.5 minutes before any sign-off started. The unit tests now run beside
the sign-off, and midband_rx gets 12 lanes (``make test``, SIGNOFF_JOBS), so that every long
transient starts at once. The machine was saturated for most of that run (load average 12 to
15 on 8 cores), so the lanes shorten the wall time only by the idle tail, and a CI within 30
minutes needs shorter transients.
With both changes a whole .ci/run in a fresh clone took 1755 s (29.3 minutes), with the spec
check of midband_rx at 1591 s and its fault runs at 152 s. That leaves almost no room for the
per-mode benches, whose transients will need make targets or shorter runs.

Model rejection 0.8 to 1.6 dB above the transistors
---------------------------------------------------

The model's TIA was a second-order lowpass fitted from 20 to 60 MHz, and its 200 MHz gain read
1.3 dB above rx_tran's at tt (model_check). A third pole cannot fit the transistors, because
their response falls more slowly than the second-order fit above the passband with almost no
extra phase. A pair of real zeros, one in each half plane, does fit:

.. math::

   Z(s) = Z_T\,\frac{(1 + s/\omega_{z1})(1 + s/\omega_{z2})}{1 + s/(Q\omega_0) + (s/\omega_0)^2}

It is fitted to current injected into the Q TIA at 20, 40, 60 and 200 MHz with the switching
mixer as its source (120 MHz is left out, because products of the other tones fall there). Two
more effects had to be modelled to bring every offset within 0.5 dB. The transconductors' gain
falls by 0.21 dB from 6.02 to 6.2 GHz at every corner, which is now a lowpass of corner FG_HZ
(885 MHz at tt) fitted from the front end's .ac from 6.01 to 6.2 GHz. The mixer run was also not
settled: 10 ns after the start the TIA still drifted, and the drift distorted every phasor, so
the 200 MHz error stayed at 0.46 dB at tt and 0.93 dB at ss_hot with the zeros alone. The run
now settles for 30 ns, and a linear drift is fitted out of each reading. At tt the errors are
0.08, 0.16 and 0.06 dB at 20, 40 and 200 MHz, and at ss_hot 0.04, 0.04 and 0.03 dB (model_check,
single-switch core); the old model gave 0.22, 0.15 and 1.32 dB from the same tt channel run.

Return to full gain after LO_EN rises
-------------------------------------

When LO_EN rises, VGB was charged only by its 25 uA replica leg into 2 pF, and the 20 MHz gain
came within 0.5 dB of its final value 113.7 ns later at ss_cold (lo_on, rx_core extracted), after
rx_ctrl's 100 ns dead time had already passed. bias now holds a charger: a copy of the replica
leg makes a reference (vref) that carries only gate loads and so settles fast, an NMOS pair
compares VGB with it, and a NAND of the comparator and LO_EN switches 150 uA into VGB until VGB
is within 11 to 28 mV of vref (DC sweep of the bias block at the locked and crossed corners). The
charger is off whenever LO_EN is low, so the off state that lo_off checks is unchanged (at
ss_cold VGB below 50 mV 6.30 ns and every gate below VICM + 0.2 V 4.34 ns after LO_EN falls,
against 6.22 and 4.27 ns before). It adds 42 to 67 uA while LO_EN is high.

A first charger tripped at a fixed fraction of the replica current. At ss_cold at 1.08 V the
replica leg's PMOS source works near its triode edge and carries about 19 uA instead of 25 uA,
so that charger stayed on and pushed VGB to 0.934 V. The reference leg copies that edge, and the
comparator pair is 4 and 5.6 um wide at L = 0.5 um, because narrower devices left the pair
without drain headroom at 1.08 V and moved the trip point by 30 to 40 mV over the corners.

With the charger the gain is within 0.5 dB 33.6 ns after LO_EN rises at ss_cold and 16.0 ns at
ff_cold (lo_on, single-switch core). At ss_cold the gates are within 30 mV of their final level
from about 24 ns, and the rest is the baseband filter settling after the switches turn on.

IIP3 from one transient
-----------------------

rx_iip3 ran two 150 ns transients: a reference tone alone, then the two blockers whose IM3
product falls at LO + 20 MHz. It now runs one. The reference tone sits at the image, LO - 20
MHz, and scripts/iip3.tcl separates it from the IM3 product by the sense of rotation of the
complex baseband I + jQ. On the single-switch core with the merged netlist the two methods read
-6.61 and -6.81 dBm (rx_iip3 at tt). The one-run figure is lower, because the reference gain is
taken with the blockers present, which compress it by 0.65 dB (32.87 against 33.51 dB for the
image tone alone). The image leaks into the IM3 side 60 dB down. The bench took 1309 s with two
transients and 564 s with one.

Baseband modes: BW20 f0 above half the default
----------------------------------------------

The first banks scaled C_in, C1 - C2 and the Miller capacitance by two from BW80 to the default
mode and again to BW20. At ff_cold BW20 then read f0 34.1 MHz against 62.0 MHz in the default mode
and 17.97 dB of rejection at 100 MHz (tia_poles and mode_ac, --at bw=20). Two parts of the loop do
not scale with the banks. The BW20 Miller bank had 1.56 kohm in series with its 1.6 pF, whose zero
at 62 MHz sits close to BW20's crossover near 31 MHz and leaves less effective Miller capacitance
there, so omega_u read 305 MHz against 532 MHz in the default mode instead of half. The input pair,
the switches and the test path add a fixed capacitance at the TIA input that the banks do not
double. The BW20 Miller bank's resistor is now 660 ohm and the BW20 C3 bank 18.2 pF instead of
17.2 pF. At ff_cold BW20 reads f0 31.8 MHz, Q 0.85 and 19.5 dB of rejection.

Baseband modes: BW80 second pole and rejection
----------------------------------------------

BW80 is the default loop at twice the frequency, so its OTA needs a second pole at twice the
frequency. A copy of the output NMOS switched in by BW80 at 0.6 mA a side gave p2 869 MHz against
a 120 MHz crossover at ff_cold (7.2 times, tia_poles --at bw=80), and at 1.3 mA a side only 914
MHz. The pole that limits BW80 is the nulling resistor's, R_z with the capacitance at the
first-stage output, which the BW80 copy's gate adds to. With 700 ohm in the BW80 branch the BW80
rejection at 400 MHz read 17.7 dB at ff_cold and the droop at 80 MHz 2.98 dB at ss_hot (mode_ac),
because the left-half-plane zero of R_z and the 0.8 pF branch sits at 0.7 times 5 B in BW80
against 0.95 times 5 B in the default mode. Lowering R_z moves both the pole and the zero up and
costs phase margin.

PMOS copies of the output loads on the CMFB's gate line cost 15 deg of common-mode margin in
BW80 (55.1 deg at ff_cold), because their gates load the CMFB output. The BW80 copy is now an NMOS
alone, and the CMFB makes XM7 and XM8 carry its current. The output common mode in BW80 then sits
58 mV (ss_hot) and 37 mV (ff_cold) below the other modes (mode_step), inside the 0.35 to 0.75 V
that tia_loop checks.

.. list-table:: BW80 attempts (mode_ac at ss_hot and ff_cold, tia_loop --at bw=80 at ff_cold)
   :header-rows: 1

   * - BW80 R_z, C1 base
     - Droop at 80 MHz, ss_hot
     - Rejection at 400 MHz, ff_cold
     - pm_dm at ff_cold
   * - 700 ohm, 1.23 pF
     - 2.93 dB
     - 18.22 dB
     - 65.5 deg
   * - 450 ohm, 1.23 pF
     - 2.69 dB
     - 19.94 dB
     - 56.3 deg
   * - 300 ohm, 1.23 pF
     - 2.47 dB
     - 20.84 dB
     - 53.4 deg
   * - 500 ohm, 1.15 pF
     - 2.47 dB
     - 19.57 dB
     - 54.3 deg
   * - 500 ohm, 1.23 pF (kept)
     - 2.75 dB
     - 19.61 dB
     - 57.2 deg

The 500 ohm branch is shared by every mode, so the default mode's droop at ss_hot fell from 2.30
to 2.23 dB and its rejection at ff_cold rose from 18.9 to 19.4 dB (rx_tran), for 2 deg of its
differential margin (60.1 deg at ss_cold). The BW80 second pole stays 7 to 10 times above the
crossover (tia_poles), short of the ten times that the plan asked for, and BW80's droop margin at
ss_hot is 0.25 dB.

Channel transient settled for 50 ns instead of 100 ns
-----------------------------------------------------

rx_tran settled for 100 ns before its 50 ns window, the longest job of every CI run. One 150 ns
transient of the banked channel at tt and at ff_cold was read in its 50 to 100 ns and 100 to 150
ns windows. Gain, droop and rejection of I and Q agree within 0.046 dB at tt and 0.040 dB at
ff_cold (gain 35.07 and 35.03 dB for I at tt, rejection 19.45 and 19.41 dB for I at ff_cold).
The test-mode match comes from an .ac and does not depend on the settling. rx_tran now settles for
50 ns, which took its tt run from about 15 to about 10 minutes on a loaded machine.

A larger maximum step buys nothing. rx_tran at tt with a 5 ps instead of a 2.5 ps step read gain,
droop and rejection within 0.015 dB of the 2.5 ps run, and 30 ns of the channel took 290 s against
287 s, both runs side by side (rusage), because ngspice's truncation-error control around the 25
ps LO edges sets the step, not its upper bound. The step stays at 2.5 ps.

The relative tolerance does cost time. 30 ns of the channel took 279 s at ``reltol=1e-4``, 245 s at
3e-4 and 221 s at 1e-3, run side by side (rusage), and the differential output of the three runs
differed by at most 0.06 mV against 48 mV rms. Whole runs at 1e-3 read gain, droop and rejection
within 0.011 dB of the 1e-4 runs at ss_cold and ff_cold (rx_tran) and the model's agreement within
0.001 dB at ss_hot (model_check). rx_tran and model_check's three transients now run at 1e-3,
ngspice's default. rx_iip3 stays at 1e-4, because its IM3 product lies 43 dB below the blockers
at the pin, and its reading moved by 0.2 dB between two 50 ns windows of one run already.


CI over 30 minutes with the modes
---------------------------------

With modes.toml in CI, a whole .ci/run in a fresh clone beside the project took 33.7 minutes
(2020 s wall, 254 CPU minutes, commit fdaae83) and 36.4 minutes in an earlier run of the same
design with an empty HOME (e9457a1), against the 30 minutes aimed at. Cause: the four
configurations need about 254 CPU minutes, so 8 cores cannot finish them in under about 32
minutes even when every lane is busy; modes alone spent 1751 s on its spec check. Relative
tolerance 1e-3 and the 50 ns settling (both above) shorten rx_tran and model_check, and crossed
and modes run at a lower priority than midband_rx (SIGNOFF_BACKGROUND in the Makefile); the run
still takes over 30 minutes. No fix is adopted yet: the remaining levers are fewer
CPU minutes per bench (rx_iip3 and tia_loop's three source states) or fewer runs at the
crossings, and each needs its figures compared before and after.
