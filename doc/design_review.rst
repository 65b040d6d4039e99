Design review
=============

The plan of midband-rx was reviewed before design work started, by reading and hand calculation
only. Each finding below was fixed in the plan and is covered by a bench or test. The result
column gives the present figure and the run that made it. Every figure comes from the schematic
(estimated wire loads, junction areas from the kit) and is taken from ``signoff sim`` runs of the
named bench. Rows are numbered as in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 26 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - 1
     - Self-biased inverters starve at ss and -40 C, where VTN + abs(VTP) exceeds the 1.08 V
       supply, so gain and match collapse at the slow corners.
     - blocks conversion_gain and s11_6g0
     - Every inverter takes its PMOS current from IREF through a mirror, with the PMOS gate
       AC-coupled and biased through a large rppd and the NMOS gate self-biased through its
       feedback resistor.
     - rx_tran and rx_s11 at ss_cold and ss_hot, inverter currents printed by rx_s11
     - Gain 32.4 dB at ss_cold and 30.4 dB at ss_hot (rx_tran). S11 at 6 GHz -27.4 and
       -22.4 dB. lnta_fb carries 5.4 to 7.8 mA over the corners (rx_s11).
   * - 2
     - With DC-coupled LO the switch gate barely exceeds VICM plus threshold at ss_cold.
     - blocks conversion_gain at ss_cold
     - lo_drv is AC-coupled to each switch gate, which is biased at VGB (VICM plus a replica
       switch threshold, 0.84 to 0.89 V over corners). VGB is pulled to VSS while LO_EN is low.
     - rx_tran at ss_cold; the test-mode rows with the switches held off
     - rx_tran ss_cold: gain 32.4 dB, gate swing 0.34 to 1.48 V. testmode_40m and testmode_200m
       met at every corner (at most 0.08 and 0.12 dB).
   * - 3
     - The TIA differential loop has too little phase margin with a 200 MHz second pole, and less
       still with no source connected.
     - blocks tia_pm_dm
     - Second pole at least 5 times above crossover (C1 + C2 capped at 4 pF, nulling resistor in
       series with Cc). Each TIA input is parked on VICM through the test resistor while LO_EN and
       TST_EN are both low.
     - tia_loop at every corner in the mixer, test-path and parked states
     - tia_loop: pm_dm 61.8 deg at worst (ss_hot), over every source state. The second pole lies
       8.8 to 9.7 times above the crossover.
   * - 4
     - With the CM sense inside tia_ota no break at its ports opens the CMFB loop, so pm_cm_deg
       would not describe it.
     - blocks tia_pm_cm
     - tia_ota brings the CM-sense inputs out (CMSP, CMSN), tia joins them to the outputs, and
       tia_loop breaks the CM loop there.
     - tia_loop pm_cm_deg, which reports its crossing
     - tia_loop: pm_cm 61.5 deg at worst (ff_cold). The planted CMFB fault is not built yet.
   * - 5
     - The TIA can hold an all-high state with the PMOS pair off if the CMFB acts on the tail or
       first-stage loads.
     - blocks startup
     - The CMFB acts on the second-stage PMOS loads, with an NMOS and a PMOS sensing half.
     - startup from the supply ramp and from outputs held at VDD
     - startup: 1.11 us at worst (ss_hot).
   * - 6
     - The TIA sees R_S of 0.4 to 1.1 kohm through the 50% mixer, not 2 kohm, so a Q set for 2 kohm
       droops too much and the test resistors are mis-sized.
     - costs passband_40m and testmode margin, blocks model_agreement
     - R_S is taken from the channel and used for dC, for the test resistors and by
       scripts/tia_poles.tcl.
     - tia_loop printing rs_ohm; testmode_40m and testmode_200m
     - tia_loop rs_ohm 697 at tt (624 to 779 over corners); testmode_40m at most 0.08 dB and
       testmode_200m at most 0.12 dB over the four corners.
   * - 7
     - A 0.55 V tester common mode drives DC through the test resistors and lifts VICM in test
       mode.
     - blocks the test-mode rows at the slow corners
     - The tester common mode is VICM (0.25 V). The TIA-end switches are wide NMOS.
     - testmode rows at ss_cold; rx_tran printing VICM in both modes
     - VICM 0.255 V in both modes at ss_cold.
   * - 8
     - The passive corners move f0 by -14% and +18% and omega_u adds more, so droop at ss_hot and
       rejection at ff_cold are tight.
     - costs margin on passband_40m and rejection_200m
     - f0 centred near 50 MHz with Q near 0.8. tia_poles.tcl prints f0, Q, droop, rejection and
       the second pole at every corner.
     - passband_40m at ss_hot, rejection_200m at ff_cold
     - droop 1.85 dB at ss_hot, rejection 18.6 dB at ff_cold. omega_u moves by -24% and +34%,
       more than the plan assumed, so rejection at ff_cold has 0.6 dB of margin.
   * - 9
     - With one instance per polarity the kit's per-instance L draw gives about 0.38 dB of I/Q
       gain error in the worst of 20 samples.
     - blocks iq_gain_mismatch
     - Each polarity of each lnta_gm is built from 8 separate instances.
     - iq_match, 20 samples at tt
     - 0.18 dB worst of 20 (transconductor part read with the mixers switching, see the design
       notes).
   * - 10
     - lnta_fb needs about 110 mS for 12 dB at 6 GHz, which is 6 to 8 mW, and the lnta_gm need
       less than planned.
     - costs 1.7 dB of gain at tt
     - Power lines moved to lnta_fb 8 mW and lnta_gm 3 mW.
     - rx_tran and rx_s11 at tt, power_mw
     - gain 33.3 dB and power 29.3 mW at tt.
   * - 11
     - A matched shunt-feedback stage may never reach abs(T) = 1 in band, or cross only at low
       frequency, so a single-crossing measurement prints nothing or a wrong figure.
     - blocks lnta_pm as first described
     - scripts/loop_pm.tcl finds every unity crossing from 1 MHz to 50 GHz and prints the
       smallest margin, or 180 where abs(T) never reaches 1, with the peak abs(T).
     - lnta_loop at every corner; tests/loop_pm.test
     - lnta_pm 90.5 deg at worst (ff_cold), one crossing near 70 to 110 MHz, peak abs(T) 20.9 to
       23.1 dB. The tests pass (known crossing, two crossings, no crossing).
   * - 12
     - lnta_loop breaks the LNTA loop at a port inside rx_core. Once rx_core is extracted as one
       cell the two ends become one net and the loop can no longer be opened.
     - blocks lnta_pm on the extracted core
     - Both ends of the LNTA feedback connection are rx_core pins (FBA, FBB) that midband_rx
       joins. lnta_loop uses midband_rx_front with the two apart.
     - lnta_loop
     - lnta_loop runs through the FBA and FBB pins at every corner. The extracted core is not
       drawn yet.
