Design review
=============

The plan was reviewed before any design work, and again later, by reading and hand calculation. The table keeps each finding with its failing case, severity, fix and the test or run that covers it now. Findings R and m come from the first review, S from the second, P from the first simulations of the schematic, F from the review of the first cut and of the plan for the drawn core, H from the review of the drawn core and the model, G and g from the review of the plan for the modes, J from the review of the power-down and input match, and D from the review of the datasheet's claims.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The noise bench cannot hold the quad static: loin's series capacitors are open at DC, so both quad gates sit at vb_lo, the static differential gain is zero and the noise figure is infinite.
     - serious
     - The noise deck leaves loin out and drives lo_gp and lo_gn through 50 ohm at v(vb_lo) +/- 300 mV, set after a first op. It prints the static gain and gives no figure when an off device carries more than 1 % of its side's current.
     - noise bench at every corner and condition, on the extracted core, where the off share reads at most 1e-5; test_measure_noise. The model bench's block runs hold the quad the same way and make the same check (off share at most 9e-6 over the three corners).
   * - R2
     - The function window opens while vb_rf is still charging the input capacitors, so a window at 1.2 us reads several dB low.
     - serious
     - The window opens at 3.0 us, and the function bench gives no figure when the supply current moves by more than 1 % across the window.
     - function bench at every corner, which prints supply_drift_pct (0.009 % at tt); test_measure_cli.
   * - R3
     - settle_us was negative on the 20 us ramp, and a start-up that never lets go read as settled.
     - serious
     - settle_us counts from the instant the supply reaches its final value and is zero if V(Rb) never leaves the 5 % band after it. When the end value is outside 20 % of its expected value or the start-up device still conducts, the bias has not settled, and settle_us is the whole 4 us tail after the supply arrives, twice the limit.
     - startup bench at both ramps and every corner; test_measure_mixer; the planted fault startup_never_conducts.
   * - R4
     - The model had no input impedance, so its IIP3 in available power is off by the transistors' pin-to-EMF ratio.
     - serious
     - An input admittance on each RF pin of the model, fitted from AC of the pins at 915 MHz at each corner, with a 0.2 dB check of the pin division.
     - model bench at every corner: the model's pin voltage lies within 0.006 dB of the transistor conversion run's, and a miss beyond 0.2 dB withholds iip3_dbm (see F10).
   * - R5
     - A planted "RF pair without drain headroom" cannot fail the IIP3 row.
     - serious
     - The model-moving fault is chosen with the model from a slip that the model bench shows failing its row: the follower sinks' mirror ratio inverted (sinks of 1/15 of the reference in place of 15 times it). The trial is under F6.
     - faults check of signoff/downmix.toml, fault follower_sinks_inverted, fails spec:iip3.
   * - R6
     - The gain chain was about 2 dB short of its target.
     - serious
     - Gm budgeted at gm, IC at most 0.3, RL 2.1 kohm, worst-corner target 7.5 dB.
     - conversion bench at every corner: 10.35 to 12.61 dB on the extracted core over process, supply and temperature. The datasheet's gain budget sets the simulated terms against the plan's.
   * - m1
     - The abs(Gm)/gm term moves with the Rdeg Cdeg and Rdeg Cc products, so the spread budget was too small.
     - minor
     - 1.5 dB budgeted for that term.
     - goal gain_spread_db of the sign-off run (2.91 dB against at most 4 dB on the schematic).
   * - m2
     - A trapezoid LO that starts at a flat level leaves loin's capacitors charged 300 mV off.
     - minor
     - Every LO starts at its mid level, and loin's RC is about 9 ns.
     - conversion and offset benches.
   * - m3
     - The followers' noise was referred through the static gain at 10 MHz.
     - minor
     - Referred at 915 MHz, then corrected by finding S2.
     - noise bench.
   * - m4
     - The degeneration zero sits at 1/(Rdeg (Cdeg + 2 Cc)), not 1/(Rdeg Cdeg).
     - minor
     - The plan states the real zero, and the model fits its zero from AC.
     - flatness row (at most 1.07 dB on the extracted core). The model bench fits one zero and three poles from AC over 0.1 to 2.5 GHz at each corner (zero at 272 to 443 MHz).
   * - m5
     - The LO moves the quad's common sources by about 0.27 V, and the replica sits at another VDS than the pair.
     - minor
     - The operating point shows the flat-top shift and the pair-to-replica current ratio.
     - operating_point bench: 218 mV shift and a ratio of 19.6 against 20 at tt, given in the Operating point section of mobile-downmix.
   * - m6
     - The IIP3 budget used the wrong scaling with loop gain and pin division.
     - minor
     - Budget -14 dBm, with the IF swing inside the headroom at that level.
     - model bench: model IIP3 -3.76 to -2.90 dBm over the corners, transistor two-tone run -4.91 dBm at tt.
   * - m7
     - The quad's common-source node carries 110 to 120 fF.
     - minor
     - 120 fF budgeted. The core schematic carries 60 fF of estimated wire on each common source besides the devices' own capacitance.
     - flatness row.
   * - m8
     - The follower gain is capped near 0.8 by body effect.
     - minor
     - Budget 0.78.
     - noise bench prints asf_10 (0.87 at tt).
   * - m9
     - Load resistors 1.41 um wide give 3.7 mV of offset at 1 sigma.
     - minor
     - RL is 2.85 um wide.
     - offset row, 30 samples at tt.
   * - m10
     - Each run pays about 12 s to load the kit's models.
     - minor
     - CPU budget of about 130 core-minutes.
     - the CI time that .ci/run prints.
   * - m11
     - The branch currents move +16 % and -20 % with temperature, and at IC 0.5 gm is not set by Rb alone.
     - minor
     - IC at most 0.3.
     - operating_point bench: gm/ID of 20.1 per volt at tt, about 0.8 of its weak-inversion value.
   * - S1
     - The specification's rows are taken on the extracted core, but the benches would go on simulating build/netlist, which loses its estimated wire loads once the core is drawn. A core 0.5 dB short after extraction would still pass.
     - serious
     - Once the core is drawn, every mixer bench and the model's block runs instantiate the extracted core at the same corner, and a missing or stale extraction fails the run. signoff does this when the core gets its layout key, which also takes the estimated wire loads out of the schematic.
     - every bench of signoff/downmix.toml, whose core entry has its layout, so each run's netlist holds the core as Magic extracted it. ``make extracted-check``, which .ci/run calls, fails when a run that instantiates the core holds anything else. signoff's table calls these rows "met on the schematic", because the other blocks stay schematics.
   * - S2
     - Follower noise at 10 MHz was referred through the 915 MHz gain to the load nodes, which the load pole cuts by 8.2 at tt. In a run of the noise deck at tt, 1.8 V and 27 C, on the schematic, the estimate came to 22.2 dB instead of 11.3 dB.
     - serious
     - The follower term is scaled by abs(ZL(10 MHz)) / abs(ZL(915 MHz)), both from an AC run of the noise deck at the same corner.
     - noise bench, which prints zl_10 and zl_915; test_measure_noise.
   * - P1
     - The startup guard expects V(Rb) within 20 % of UT ln K. With the kit's nfet_01v8 the bias core settles at 1.47 UT ln K at every corner, so the bench could never give a figure.
     - serious
     - Rb set for 10 uA at the real V(Rb), and the guard centred on 1.47 UT ln K with the same 20 % band.
     - startup bench; test_measure_mixer.
   * - F1
     - The noise deck read the quad's off share from ``@m.xcore.xm3`` and the like. Extraction renumbers the core's devices, so once the core is drawn the probe names no device and every noise run gives no figure.
     - serious
     - Two extra operating points turn one pair device off at a time through a noiseless controlled source on its gate, and the off share is taken from the load drops (vdd - v(out_p), vdd - v(out_n)), which use only the core's ports. The core's resistor check counts noisy resistor bodies without naming an instance.
     - noise bench on the extracted core at every corner and condition; test_measure_noise and test_measure_cli. A weak LO (alo = 0.02 V) read 0.334 against 0.326 from the device probes on the schematic at tt. Near 1 % the load-drop share reads about a sixth high, because the off device's load then sits near vdd, so the check trips at a true share near 0.85 %.
   * - F2
     - The pair's 20 fingers of 12 um at L = 0.15 um carry about 64 ohm of gate resistance per device, because the kit's generator contacts each finger at one end only below 0.26 um of gate length. That costs about 0.5 dB of noise figure, which neither the models nor a capacitance-only extraction sees.
     - serious
     - Each pair device is 40 fingers of 6 um, drawn as four islands of 10 fingers. From the drawn geometry, one finger is 48.2 ohm x 6 / 0.15 = 1.93 kohm of poly, a third of that for a finger contacted at one end, so 16 ohm per device in 40 fingers. The two gates put 32 ohm in series with the 100 ohm source, which adds 0.32 to the noise factor: 0.13 dB at a static noise factor of 10 dB and 0.08 dB at 12.5 dB. The quad's fingers (L = 0.35 um, 10 um) are contacted at one end too, about 115 ohm per device, which the LO's 80 ps edges do not notice.
     - layout/core.tcl and core.sch (nf = 40). The estimate is by hand from the drawn geometry and is not simulated.
   * - F3
     - ``.ci/run`` printed the open items with a ``grep`` that exits 1 under ``set -e`` once only comments are left, so CI would fail on the day every row is met.
     - minor
     - The list is printed with ``sed``, which exits 0 on any content.
     - .ci/run.
   * - F4
     - The leaf schematics were written by a project script, and a test compared them with its output. A schematic writer is tooling, not IP, and hides the design source.
     - minor
     - The scripts and their test are gone, and the schematics are edited as the sources.
     - the schematics under cells/.
   * - F5
     - Taking the estimated wire capacitors out of the core's schematic would also drop the wiring between blocks on g_p, g_n, out_p and out_n, which neither the core's extraction nor the other schematics carry.
     - minor
     - rfin carries 20 fF on each of g_p and g_n, and sfbuf 30 fF on its input. Inside the core, ``signoff extract`` gives 486 fF of wiring capacitance in all. Against the estimates that left the core's schematic, each main node now carries: d1 and d2 73 fF (60 fF estimated), s1 and s2 151 fF (30 fF, of which 61 fF to vss and 40 fF to its own drain node), out_p and out_n 47 fF (30 fF), g_p and g_n 62 fF (20 fF, of which 28 fF to the opposite source, in parallel with Cc).
     - every bench on the extracted core.
   * - F8
     - The layout fault patches the layout script, but without a rebuild the faulted copy keeps the clean GDS and LVS passes.
     - minor
     - The fault's build is ``make layout``, and ``.ci/run`` builds the layout before it signs off.
     - faults check of signoff/core.toml.
   * - F6
     - The model fault cannot fail spec:iip3 if the third-order term is fitted on the core alone, because a starved follower sits outside the core and the model's followers are linear. A slip strong enough to matter can leave no cubic region, and a bench with no figure is an error, not a catch.
     - serious
     - The model takes only the normalised compression a3/a1, from single-tone runs of the whole circuit with the extracted core and the LO running, read at if_p and if_n, and keeps that run's small-signal gain out of its own. While the lowest levels compress by more than 1 dB, the bench adds three lower levels, up to twice. The fault was chosen by trial (table below), and iip3_dbm is printed even when the transistor two-tone run finds no intercept.
     - model bench at every corner; faults check of signoff/downmix.toml; test_measure_fit.
   * - F7
     - No block run characterised the quad's commutation, so with a steep tanh the model's gain would be the ideal 2/pi of the static path, about 1.3 dB above the transistors'.
     - serious
     - A DC sweep of the quad gates about vb_lo through the 50 ohm legs, with the static gain at 915 MHz taken at each step, gives the steering curve; a fast and a slow tanh are fitted to it. An AC run of the LO path through loin to the loaded quad gates at 905 MHz gives the swing that it sees. The conversion run is no input to any fit.
     - model bench, which prints eta_model (0.972 to 0.976) beside eta_implied (0.937 to 0.945) and gain_error_db (0.22 to 0.35 dB, row model_gain).
   * - F9
     - An error figure printed with its sign fails a lone max when it is met only by being negative.
     - minor
     - gain_error_db and iip3_error_db are magnitudes.
     - model bench.
   * - F10
     - A pin-division check made on the same AC run that the input admittance was fitted from passes by construction.
     - minor
     - The model's pin voltage is compared with the transistor conversion run's at -40 dBm, and a miss beyond 0.2 dB withholds iip3_dbm.
     - model bench, which prints pin_error_db (at most 0.006 dB).
   * - H1
     - In the extracted core, the dummy fingers shorted to s1, s2, d1 and d2 carried 51 to 62 um2 of source area and about 400 um of perimeter each, the whole node's diffusion, while the active fingers kept their own 0.99 um2, so that each node's diffusion counted twice.
     - minor
     - The core's second pass puts every dummy finger's gate and outer strip on vss (MD1 to MD4 in the schematic). The lump that the extraction hands to one device of a node now lands on a dummy whose every terminal is on vss.
     - the core's extraction, read by its netlist: no device on d1, d2, s1 or s2 carries more than 2.9 um2; the stretch noise row, met at every condition.
   * - H2
     - At ss_cold the sign-off function run was still settling in its window at 3.0 us: the IF common mode fell 1.2 mV per 62 ns and the supply current moved 0.3 %. The cause, the RF gate replica's slow charge of the coupling capacitors, also sets the wake time.
     - minor
     - The RF gate replica carries 44 uA, and rfin's gate resistors are halved (G3).
     - function bench at every corner, which prints supply_drift_pct: 0.064 % at ss_cold with the window at 1.6 us after the core's second pass (0.013 % before).
   * - H3
     - The two-tone plot showed the tone and third-order lines but neither their extrapolation nor the intercept, and the layout plot was monochrome with no layer key.
     - minor
     - The two-tone plot draws lines of slope 1 and 3 fitted over the small-signal levels up to their intercept, marked with its level; the layout plot uses the kit's layer colours, read from its KLayout layer properties, with a key.
     - doc/two_tone.py and doc/layout_plot.py; test_measure_twotone for the fitted intercept.
   * - G1
     - A transmission gate across the RF pins cannot terminate at a pin DC level of vdd/2: at 1.62 V and ss_cold both its devices are off and S11 is about -0.6 dB. A PMOS alone for pins near vdd would need about 550 um for 10 ohm and load each pin with 0.3 pF.
     - serious
     - The termination is its own cell in rfin: six res_high_po units of 3.75 um a side and a 110 um nfet_01v8_lvt switch at the midpoint, gated by match, at most 9.3 ohm. The driver holds the pins within 0.3 V of vss whenever match is high, an operating condition of the datasheet; with match low the switch is off at any pin DC level.
     - match bench at every corner at pin DC 0 and 0.3 V: row s11 (-13.26 dB at worst), the stretch row s11_2g (-11.24 dB), and row termination_off_load, the termination alone with match low, which holds 150 fF only with both pins at the same DC level (datasheet, section Input match). The noise rows with match low moved by 0.05 to 0.08 dB against a copy without the termination (README, section Results). Fault termination_quarter_length fails spec:s11 (-9.67 to -7.83 dB).
   * - G2
     - Power-down does not leave the IF pins high-impedance: with out_p at vdd a powered-down follower has about 1.2 V of gate drive and would lift an IF line that another IP drives.
     - serious
     - No shared IF line is offered. The datasheet gives the IF pins' state in power-down.
     - datasheet, Pins and Power-down; the power_down bench prints if_level_mv, the IF pins' level in power-down.
   * - G3
     - Wake was about 2.0 us at tt and 2.5 us at ss_cold: the 11 uA RF gate replica slews 2 x 7.9 pF to 0.65 V in 0.8 us, then settles through rfin's 19 kohm gate resistors.
     - serious
     - The replica is eight 6 um fingers at 44 uA over 5 times Rdeg, and rfin's gate resistors are halved to 9.5 kohm. The function window opens at 1.6 us.
     - wake bench at every corner, row wake (at most 2 us) and the goal wake_goal (1 us): 0.70 us at tt, 0.99 us at ss_cold, 0.51 us at ff_hot.
   * - G5
     - The CPU budget needed about 130 minutes on 2 cores against 120, from the modes' transients.
     - serious
     - The power-down bench is an operating point and a 300 ns transient, the match-high gain is taken at 915 MHz only, and the function window opens at 1.6 us in place of 3.0 us.
     - the time that .ci/run prints: 951 s on 8 cores for both configurations, run one after the other.
   * - g1
     - A planted fault that leaves out vb_sf's power-down switch cannot fail, because the sink reference's diode already holds vb_sf near 0 V.
     - minor
     - The planted fault leaves out the switch that stops the start-up's always-on pull-up, which then draws its current against the start-up node's pull-down.
     - faults check of signoff/downmix.toml, fault startup_pullup_always_on, fails spec:power_down_current: 0.67 to 1.94 uA over the corners in the sign-off run, above 1 uA at two of three.
   * - G4
     - The servo's budget did not close: its corner assumed a correction pair of 100 uS where its noise allowed 45 uS a device, a degenerated Gm1 gave a loop gain near 26 dB and five times its mirror's offset, settling from a rail took about 75 us, and the tail gave 26 mV of range at -40 C.
     - serious
     - Gm1 is an undegenerated pfet_01v8_lvt pair on a cascoded NMOS mirror, each input device with a self-cascode, because the kit's lvt PMOS saturates near 36 V of Early voltage (design failures). C_I is 5.1 pF, the tail 0.8 uA. The correction pair is degenerated by 6.5 kohm a side, near 80 uS, not 45 uS: with the integrator's range below the IF common mode plus a PMOS source-gate voltage, 45 uS left only about 20 mV of range. Its tail is 2.25 times the sink reference, 25 uA at tt.
     - servo_loop bench at every corner: rows servo_stability (81.6 to 86.8 degrees), servo_corner (12.3 to 38.5 kHz), servo_loop_gain (52.2 to 55.3 dB) and servo_range (31.4 to 36.1 mV); zif_settle (16.5 to 48.9 us against 80 us); zif_offset (30 samples). Fault integrator_inputs_swapped fails servo_stability (-98.4 to -93.2 degrees). Figures from the sign-off run of 2026-12-24, extracted core; at the corner crossings of 1.62 V and 85 C the range is 14 to 16 mV (README, section Corner crossings), which stands in signoff/pending.
   * - g2
     - The residual offset could not add the offset bench's result, because benches share no results, and each static operating point already carries the mixer's offset over T0.
     - minor
     - The zif_offset bench averages the closed-loop operating points of the two static LO states and says in its deck that the LO-running part is left out.
     - zif_offset bench, row zif_offset at 3 sigma of 30 samples: -1.67 to +1.63 mV at tt (sign-off run, extracted core).
   * - g3
     - The 1 MHz noise estimate left out the quad's flicker through its common-source capacitance, and a flat-top operating point gives the off device no gain to read its noise from.
     - minor
     - The noise bench adds the baseband terms from a run with the quad balanced at the LO's mid level, and each switching pair's flicker by both mechanisms, from a replica pair's gate-referred noise, the LO's slope at the gates through loin, and the common-source capacitance read from how the common source follows a common gate drive.
     - noise bench with zif high, row baseband_noise_figure, which is missed (15.48 to 20.73 dB against 16 dB in the sign-off run) and stands in signoff/pending with three attempts in the README; test_measure_noise and test_measure_cli.
   * - g4
     - IIP2 had no budget: at -20 dBm the pair's DC current rises 5 to 9 %, which the quad's and loads' mismatch turn into differential DC.
     - minor
     - The offset deck runs a -20 dBm tone with zif low after its offset run and prints the DC shift, the tone's IF amplitude and IIP2. The quad and loads were not resized: the row holds with today's.
     - offset bench, row iip2 in every one of 30 samples: +38.8 dBm at worst (sign-off run, extracted core); the goal of +45 dBm stands in signoff/pending.
   * - g5
     - A MOS integrating capacitor near 0.8 V at ss_cold sits in depletion, and the corner would move two- to threefold.
     - minor
     - C_I is three cap_mim_m3_1 of 29 um a side.
     - servo_corner row at every corner (12.3 to 38.5 kHz, a ratio of 3.1 against the 5 that the row allows).
   * - J1
     - Eight decks did not set num_threads, so OpenMP ran two threads a run.
     - minor
     - Every deck, and the include that the function decks share, sets num_threads=1.
     - the decks under benches/; the CI time that .ci/run prints.
   * - J2
     - At ss_cold the model's IIP3 fell from -3.71 to -4.98 dBm when the RF gate replica was raised; which device sets the compression was not isolated.
     - minor
     - Single-tone runs at ss_cold read each stage's compression at its own nodes (datasheet, section Linearity).
     - make compression, a recorded run outside CI.
   * - J3
     - wake_goal held at ss_cold by 5 ns, and any load that the servo adds on vb_sf would open it.
     - minor
     - The servo takes vb_sf through a pass gate into the gates of its tail and its reference, and off with zif low; with zif low it loads vb_sf with the pass gate's junction only.
     - wake bench at every corner with the servo in place: 0.995 us at ss_cold, as before (sign-off run, extracted core).
   * - D1
     - The datasheet bounded the termination's off load, read with equal pin DC levels, for any drive, and named the bias core's settling the bias's.
     - minor
     - Both figures carry their conditions.
     - datasheet, Electrical characteristics and Input match; signoff/pending.

The model fault was chosen at the typical corner, then run at every corner, with the model bench on the extracted core. The first slips were tried as two-tone runs of the transistors at -35 dBm per tone, with the intercept read from the larger third-order product; the gain is the fundamental's at that level, and for the kept slip the model bench's conversion run at -40 dBm.

.. list-table::
   :header-rows: 1

   * - Slip
     - Follower sink
     - Gain, tt
     - IIP3, tt
   * - none
     - 150 uA
     - 11.39 dB
     - -4.9 dBm (transistors, at -28.6 and -23.6 dBm)
   * - sink drawn at W = 6 um
     - 15 uA
     - 11.33 dB
     - -5.3 dBm (transistors)
   * - sink drawn at W = 2 um
     - 5 uA
     - 10.41 dB
     - -16.4 dBm (transistors)
   * - sink drawn at W = 0.6 um
     - 1.5 uA
     - 5.80 dB
     - -21.6 dBm (transistors)
   * - quad gate replica at a fifth of its width
     - 150 uA
     - 11.59 dB
     - -5.9 dBm (transistors)
   * - RF gate replica at half its width
     - 150 uA
     - 13.10 dB
     - -6.8 dBm (transistors)
   * - sink mirror inverted, MS and MNsf sizes swapped
     - 0.67 uA
     - 1.12 dB
     - model -25.0 dBm at tt, -26.3 dBm at ss_cold, -23.4 dBm at ff_hot

Slips that move the quad's or the pair's headroom leave the intercept within 1.5 dB, as R5 expected. The inverted mirror is the one kept: its model IIP3 is below -22 dBm at every corner, the bench prints every figure, and the model's gain still agrees with the transistors within 0.7 dB.
