Design notes
============

Each note records a design failure met while the channel was designed, with its cause and the fix
that was made. Figures are from the schematic.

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
dominated: 0.82 dB worst of 20 samples, against 0.17 dB for the same sample when the mixers
switch. The transconductor part is now taken from a 30 ns transient with the LO running, as the
voltage across the equal coupling capacitors at 6.1 GHz. The .ac ratio is still printed as
gm_static_err_db, for reading only.

Test-mode I/Q mismatch from single rppd instances
-------------------------------------------------

The kit draws rppd sheet mismatch once per instance (1.5%, whatever the size) and 10 nm of width
and length. With R_F and R_T each one 1 um wide instance, the test-mode I/Q error reached 0.21 dB
in the worst of 20 samples. R_F and R_T are now four parallel 2 um wide units each, which brought
it to 0.03 dB. The VOCM replica string uses the same unit.
