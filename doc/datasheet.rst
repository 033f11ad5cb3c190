mobile-downmix datasheet
========================

mobile-downmix is a double-balanced active down-conversion mixer for a low-power wideband receiver in SKY130 at 1.8 V. It takes a differential RF input from the receiver's LNA, near 915 MHz and up to 2 GHz, and a differential LO, and delivers a differential IF near 10 MHz from source followers that drive 1 pF on each pin. Its conversion gain is 14.0 to 16.1 dB over process, supply from 1.62 to 1.98 V and temperature from -40 to 85 C, for 1.56 mW at the typical corner.

The RF stage is a pseudo-differential NMOS pair below threshold with RC source degeneration and capacitive cross-coupling. A switching quad steers the pair's current into resistive loads. A weak-inversion constant-gm bias with its start-up sets the pair's transconductance by one resistor. With zif high, a servo around the IF path takes the differential IF offset out below about 25 kHz, for zero-IF reception.

Every figure below names the run that made it and whether it comes from the extracted layouts of every block (runs of 2026-12-25), from the extracted layout of the core with bias, rfin, loin, sfbuf and servo as schematics with their estimated wire loads (runs of 2026-12-24 and before), from the schematic, or from the Verilog-A model.

Block diagram
-------------

::

             vdd ──┬───────────────┬──────────────┐
                 RL1 ∥ CL1       RL2 ∥ CL2        │
                   │ out_p         │ out_n        │
                   ├──────────────────────────────│── [sfbuf] ── if_p
                   │               ├──────────────│── [sfbuf] ── if_n
  lo_p, lo_n ─[loin]─ quad M3 to M6 (lo_gp, lo_gn)│
                   │ d1            │ d2           │
  rf_p, rf_n ─[rfin]─ M1 (g_p) ─Cc×Cc─ M2 (g_n)   │
                   │ s1            │ s2           │
                 Rdeg1 ∥ Cdeg1   Rdeg2 ∥ Cdeg2    │
             vss ──┴───────────────┴──── [bias] ── vb_rf, vb_lo, vb_sf

Cc1 runs from g_p to s2 and Cc2 from g_n to s1. The core (M1 to M6, Cc, Rdeg, Cdeg, RL and CL) is drawn; rfin and loin are the coupling capacitors and gate bias resistors of the pair and the quad.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.8 V nominal, 1.62 to 1.98 V
   * - vss
     - supply
     - ground and the body of every NMOS
   * - rf_p, rf_n
     - input
     - differential RF, AC-coupled; with match low about 0.82 mS in parallel with 1.03 pF to vss on each pin at 915 MHz (model bench at tt, the mean of the two pins), the termination's off-state load included
   * - lo_p, lo_n
     - input
     - differential LO, AC-coupled; about 77 uS in parallel with 0.17 pF to vss on each pin at 905 MHz
   * - if_p, if_n
     - output
     - differential IF from source followers at about 0.59 V, 320 ohm output resistance at the typical corner; in power-down they rise toward vdd less a threshold and are not high-impedance
   * - en
     - input
     - CMOS level on vdd; high runs the IP, low powers it down
   * - match
     - input
     - CMOS level on vdd; high switches the on-chip 100 ohm differential termination across rf_p and rf_n
   * - zif
     - input
     - CMOS level on vdd; high closes the servo that drives the differential IF offset to zero below a corner of 12 to 39 kHz (Zero-IF mode)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - RF source, differential
     -
     - 100
     -
     - ohm
   * - RF frequency
     - 0.5
     - 0.915
     - 2
     - GHz
   * - LO drive, trapezoid with 80 ps edges, peak differential EMF from 100 ohm
     -
     - 600
     -
     - mV
   * - IF frequency
     -
     - 10
     -
     - MHz
   * - IF load on each pin
     -
     - 1
     -
     - pF
   * - en, match and zif, low level
     - 0
     -
     - 0.3
     - V
   * - en, match and zif, high level
     - vdd - 0.3
     -
     - vdd
     - V
   * - RF pins' DC level with match high
     - 0
     -
     - 0.3
     - V
   * - RF pins' DC level with match low
     - 0
     -
     - vdd
     - V

With match high the termination's switch sits at the pins' DC level, so the driver must hold rf_p and rf_n within 0.3 V of vss, as a balun with a grounded centre tap or an AC-coupled source does. With match low the pins may sit at any level up to vdd, so an LNA may drive them at its own level.

The corners are tt (tt devices, nominal resistors and capacitors), ss_cold (ss devices, high resistors and capacitors) and ff_hot (ff devices, low resistors and capacitors). Each is run at 1.62 and 1.98 V and at -40 and 85 C where a row asks for supply and temperature, and at its own supply and temperature (1.8 V and 27 C, 1.62 V and -40 C, 1.98 V and 85 C) otherwise.

Electrical characteristics
--------------------------

The sign-off run is ``signoff run signoff/downmix.toml`` in ``.ci/run`` of 2026-12-25, with every block drawn and extracted; the curves are ``make curves`` and ``make two-tone-curve``, which CI does not run. Typical is tt at 1.8 V and 27 C. The curves, and the sections below that cite ``make curves``, ``make two-tone-curve``, ``make compression``, ``make elements`` or ``make if-response-curve``, come from runs of 2026-12-24 with the core extracted, the other blocks as schematics, the quad at L = 0.35 um and the followers of 30 um; they were not run again after the quad, the followers and the blocks' drawings changed.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 6 18

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - conversion gain, RF pins to IF pins
     - 915 MHz RF, 10 MHz IF, -40 dBm
     - 13.79
     - 15.25
     - 16.28
     - dB
     - conversion bench, sign-off run, every block extracted; typical from the model bench's transistor run
   * - conversion gain after power-up
     - supply ramp from 0 V, each corner's own supply and temperature
     - 14.76
     - 15.22
     - 15.22
     - dB
     - function bench, sign-off run, every block extracted
   * - gain spread over corners, supplies and temperatures
     -
     -
     -
     - 2.48
     - dB
     - goal gain_spread_db, sign-off run, every block extracted
   * - gain at 1.5 GHz against 915 MHz, magnitude
     - LO 1490 MHz
     -
     -
     - 1.09
     - dB
     - conversion bench, sign-off run, every block extracted
   * - conversion gain, 0.5 to 2 GHz
     - each corner's own supply and temperature
     - 12.40
     -
     - 15.86
     - dB
     - make curves on 2026-12-24, core extracted, other blocks as schematics, before the quad and followers changed
   * - noise figure, double-sideband estimate
     - quad held static, see Noise
     - 7.91
     - 9.42
     - 10.86
     - dB
     - noise bench, sign-off run, every block extracted; typical from a signoff sim run of 2026-12-25
   * - IIP3, available from the 100 ohm source
     - 915 and 920 MHz, LO 905 MHz
     - -7.05
     - -5.14
     - -3.57
     - dBm
     - model bench, model fitted on every block extracted
   * - IIP3 of the transistors
     - typical only, two levels 5 dB apart
     -
     - -5.30
     -
     - dBm
     - model bench, two-tone run, every block extracted
   * - IF offset, differential, LO running, no RF
     - 30 mismatch samples at tt
     - -11.77
     - -0.79
     - 10.19
     - mV
     - offset bench, sign-off run, every block extracted (mean and 3 sigma)
   * - supply power, LO running
     - typical
     -
     - 1.57
     -
     - mW
     - function bench, sign-off run, every block extracted
   * - settling of the bias core's current after the supply arrives
     - 20 ns and 20 us ramps, to within 5 % of its final value
     -
     -
     - 0.235
     - us
     - startup bench, sign-off run, every block extracted
   * - RF pin voltage against source EMF
     - 915 MHz, match low
     - 0.75
     - 0.75
     - 0.76
     -
     - model bench, block runs, every block extracted
   * - supply current with en low
     - LO and RF running
     -
     - 0.015
     - 0.254
     - uA
     - power_down bench, sign-off run, every block extracted
   * - wake time after en rises
     - supply up
     -
     - 0.88
     - 1.25
     - us
     - wake bench, sign-off run, every block extracted
   * - S11 against 100 ohm, match high
     - 0.5 to 1.5 GHz, pin DC 0 and 0.3 V
     -
     - -10.77
     - -10.35
     - dB
     - match bench, sign-off run, every block extracted
   * - termination's load on a pin, match low
     - 915 MHz, both pins at the same DC level, 0 or 0.3 V
     -
     -
     - 144.5
     - fF
     - match bench, sign-off run, termination alone, extracted; with the pins' DC levels apart the worse pin fails 150 fF at tt and ff_hot (Input match)
   * - conversion gain, match high
     - 915 MHz RF, 10 MHz IF
     - 13.80
     - 15.26
     - 16.28
     - dB
     - conversion bench, sign-off run, every block extracted; typical from the model bench's transistor run
   * - noise figure, match high, double-sideband estimate
     - quad held static
     - 12.43
     -
     - 15.39
     - dB
     - noise bench, sign-off run, every block extracted
   * - IIP3 available from the source, match high
     - 915 and 920 MHz, LO 905 MHz
     - -2.81
     - -0.58
     - 1.48
     - dBm
     - model bench, model fitted on every block extracted

The bias outputs, which charge the pair's and the quad's gates, and the signal path settle later than the bias core's current, and the function bench reads the gain from 1.6 us after the start of its 100 ns supply ramp. The noise figure's typical value is tt at 27 C and 1.8 V from a ``signoff sim`` run of the noise bench on 2026-12-25; its minimum and maximum are from the sign-off run at 1.62 and 1.98 V and -40 and 85 C. The IIP3 is the model's, in line with the specification, and the model's agreement with the transistors is given under Model.

RF stage: cross-coupling and RC degeneration
---------------------------------------------

Each source of the pair is degenerated by Rdeg in parallel with Cdeg, and each gate drives the opposite source through Cc. With a small-signal gate voltage of +v on M1 and -v on M2, the current of M1 is gm (v - vs1), and the source node s1 sums that current with the current that Cc2 feeds in from -v. The transconductance of each side is then

.. math::

   G_m = g_m \frac{1/R_{deg} + j\omega (C_{deg} + 2 C_c)}{g_m + 1/R_{deg} + j\omega (C_{deg} + C_c + C_{gs})}

At low frequency the degeneration divides gm by 1 + gm Rdeg and linearises the pair. Above the corner of Rdeg with the source's capacitance the cross-coupling, which drives each source in antiphase to its own gate, doubles the effect of Cc. The zero therefore sits at 1/(2 pi Rdeg (Cdeg + 2 Cc)), and the source-node pole, where Cgs, Cdeg and Cc load 1/gm in parallel with Rdeg, lies above it. Between the two the stage gains back the transconductance that the degeneration cost, and the RF gain rises with frequency until the quad's common-source nodes and the source-node pole take it back. Since the core's second pass Cc, at 2.4 pF, carries most of the source's capacitance, and Cdeg, at 0.25 pF, keeps a shunt across Rdeg's noise; the same coupling raises the signal against the pair's own noise by |Y + j omega Cc| / |Y|, with Y the source node's admittance to ground (Noise).

Each pin now drives the opposite source through Cc, so the pins load the source more than before the second pass: the model bench fits 4.5 mS and 1.8 pF on each pin at tt, and the pins take 0.76 of the source's EMF, against 0.92 before.

The element values come from ``make elements`` (the elements bench at each corner, run on 2026-12-24 after the second pass), and the fitted zero and poles from the model bench's AC runs of the extracted core with the quad held static, over 0.1 to 2.5 GHz, in the sign-off run. The fitted transconductance is the differential one, from the pins to the load nodes, so it includes the division of rfin's coupling capacitors into the gates and the pins' loading.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Rdeg
     - 169 ohm
     - 188 ohm
     - 149 ohm
   * - Cdeg
     - 249 fF
     - 282 fF
     - 218 fF
   * - Cc
     - 2391 fF
     - 2687 fF
     - 2112 fF
   * - 1/(2 pi Rdeg (Cdeg + 2 Cc)), drawn elements alone
     - 187 MHz
     - 150 MHz
     - 241 MHz
   * - fitted zero
     - 156 MHz
     - 125 MHz
     - 199 MHz
   * - fitted poles
     - 0.75, 2.7, 6.1 GHz
     - 0.58, 2.4, 4.6 GHz
     - 0.98, 3.3, 7.8 GHz
   * - differential Gm at low frequency
     - 0.76 mS
     - 0.65 mS
     - 0.89 mS
   * - differential Gm at 915 MHz
     - 2.70 mS
     - 2.35 mS
     - 2.92 mS
   * - differential Gm at 1.5 GHz
     - 2.81 mS
     - 2.27 mS
     - 3.31 mS

At 915 MHz the cross-coupled stage delivers 3.3 to 3.6 times its fitted low-frequency transconductance, against 1.6 to 1.7 times before the second pass (model bench of the sign-off run; the Gm figures are the fitted model's). The fitted zero lies about 17 % below the one from the drawn elements, because the extracted wiring and the gate division move it. The zero and the poles follow the Rdeg Cc product, which moves by about +25 % at ss_cold and -20 % at ff_hot, so the RF response tilts down at ss_cold and up at ff_hot (plot below).

.. image:: gain_frequency.png

The curves are conversion runs of ``make curves`` on the extracted core, run on 2026-12-24 after the core's second pass, each corner at its own supply and temperature. The gain rises by 1.3 to 3.5 dB from 0.5 GHz to its peak, at 1.0 to 1.5 GHz, and lies within 2.4 dB from 0.5 to 2 GHz at tt; below 0.8 GHz it falls with the zero, where the coupling through Cc weakens.

Bias: gain set by a resistor ratio
----------------------------------

The bias core is a weak-inversion constant-gm loop: a diode-connected device and a device K = 8 times wider with Rb in its source carry equal currents, so the reference current is V(Rb)/Rb with V(Rb) set by the ratio of the two current densities. In weak inversion V(Rb) = UT ln K, the pair, mirrored from the reference at about 19 times its current, has gm = ID/(n UT), and

.. math::

   g_m = N \frac{V(R_b)}{n U_T R_b} = \frac{N \ln K}{n R_b}

which no longer depends on temperature or threshold, only on Rb. The conversion gain is proportional to gm RL, so it follows RL/Rb. Both are res_high_po, so the ratio holds over process and temperature (0.265 at every corner, from ``make elements``).

With the K device's body at vss, V(Rb) is not UT ln K but 1.47 times it, because the kit's nfet_01v8 has a body-effect slope well below its subthreshold slope factor. The startup bench of the sign-off run reads 79.0 mV at tt, 61.6 mV at ss_cold and 95.3 mV at ff_hot, which is 1.47, 1.48 and 1.49 times UT ln K at each corner's temperature. The factor holds within 1.5 %, so Rb is sized for it and the loop still sets gm by Rb. The pair runs at an inversion coefficient near 0.3, where gm/ID is about 0.8 of its weak-inversion value, and the slope factor and that share drift with temperature. The conversion gain therefore moves by at most 0.2 dB from -40 to 85 C at each corner:

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - -40 C
     - -10 C
     - 27 C
     - 55 C
     - 85 C
   * - tt, 1.8 V
     - 15.25 dB
     - 15.28 dB
     - 15.30 dB
     - 15.29 dB
     - 15.27 dB
   * - ss_cold process, 1.62 V
     - 14.81 dB
     - 14.87 dB
     - 14.89 dB
     - 14.85 dB
     - 14.77 dB
   * - ff_hot process, 1.98 V
     - 15.10 dB
     - 15.22 dB
     - 15.13 dB
     - 15.08 dB
     - 15.05 dB

These are conversion runs of ``make curves`` on the extracted core, at 915 MHz, run on 2026-12-24 after the core's second pass. Before the modes, with the 11 uA RF gate replica, the gain fell by 0.2 to 1.0 dB over the same range; the 44 uA replica, eight fingers of the pair's width over five times Rdeg, tracks the pair more closely over temperature.

.. image:: gain_noise_temperature.png

Gain budget
-----------

The conversion gain from the pins is (2/pi) eta Gm ZL Asf, where Gm is the differential transconductance from the pins to the load nodes at 915 MHz, ZL the differential load at 10 MHz, Asf the follower gain at 10 MHz with 1 pF on each pin and eta the quad's switching efficiency. The plan's budget is given per device with the gate division alpha folded in, alpha Gm per device being twice the differential figure here.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget
     - Simulated, tt
     - Run
   * - alpha Gm per device at 915 MHz
     - 0.9 x 4.4 mS = 3.96 mS
     - 5.40 mS
     - model bench, AC with the quad static, extracted
   * - gm per device
     - 4.4 mS
     - 4.42 mS
     - make operating-point, schematic
   * - load, each side at 10 MHz
     - 2.1 kohm
     - 2.08 kohm (RL 2.09 kohm)
     - model bench, extracted; make elements
   * - follower gain Asf at 10 MHz
     - 0.78
     - 0.864
     - model bench, extracted
   * - switching efficiency eta
     - 0.85
     - 0.945
     - implied by the conversion run against the static path
   * - conversion gain
     - 10 dB
     - 15.30 dB
     - model bench's transistor conversion run, extracted

The figures are from the model bench of the sign-off run at tt unless the table names another run. The static path (Gm, load and follower) gives 19.75 dB from the pins. The ideal commutation's 2/pi takes 3.92 dB and the switching efficiency another 0.49 dB. Against the budget's terms, alpha Gm is 2.7 dB above, since the core's second pass raised Cc to 2.4 pF (it was 1.1 dB short before), and the follower gain and the switching efficiency are each about 0.9 dB above theirs.

Noise
-----

ngspice has no periodic noise analysis, so the noise figure is an estimate. The noise bench holds the quad static by driving its gates through the 50 ohm legs at v(vb_lo) +/- 300 mV, the LO's flat tops, and leaves out loin, whose capacitors would leave the gates at vb_lo. It takes the RF-side noise at 915 MHz at the load nodes and the followers' noise at 10 MHz at the IF pins, referred through the 915 MHz gain to the load nodes and the follower gain. An ideal commutating quad folds in white noise from the odd LO harmonics, so F_DSB = (pi^2/8) F_static, 0.9 dB above the static figure.

The budget below is from ``make noise-budget`` (the noise bench at tt, 27 C and 1.8 V on the schematic, with match low, run on 2026-12-25 with the quad at L = 0.26 um and the larger followers, whose device names it groups; the extracted blocks' devices are renumbered). The noise resistances are input-referred and differential. The column "Second pass" is the same target's run of 2026-12-24, with the quad at L = 0.35 um and the followers of 30 um at L = 0.15 um.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget
     - Second pass
     - Now
   * - source resistance
     - 100 ohm
     - 100 ohm
     - 100 ohm
   * - RF pair
     - 300 ohm
     - 279 ohm
     - 275 ohm
   * - Rdeg
     - 60 ohm
     - 77 ohm
     - 76 ohm
   * - quad
     -
     - 81 ohm
     - 60 ohm
   * - loads
     - 60 ohm
     - 54 ohm
     - 51 ohm
   * - followers
     - 30 ohm, with the bias resistors
     - 116 ohm
     - 38 ohm
   * - rfin gate bias resistors and bias block
     -
     - 0.7 ohm
     - 0.7 ohm
   * - F_static
     - 7.4 dB
     - 8.63 dB
     - 7.91 dB
   * - DSB estimate
     - 8.3 dB
     - 9.54 dB
     - 8.83 dB

The quad at L = 0.26 um and the followers of 160 um at L = 0.3 um, chosen for the noise figure at 1 MHz (Zero-IF mode), also took 0.7 dB off the DSB estimate at this condition: the followers' white noise falls with their larger transconductance, and the shorter quad loads its common sources less at 915 MHz. With every block extracted the DSB estimate at this condition is 9.42 dB (noise bench, ``signoff sim`` on 2026-12-25).

The second pass raised Cc from 0.6 to 2.4 pF and lowered Cdeg from 1.0 to 0.25 pF. The signal that Cc carries from the opposite gate reaches the source in antiphase to the gate's own, while the pair's noise current sees only the source node's impedance, so every term behind the pair falls with the gain that the coupling adds: the conversion gain rose by 3.5 to 4 dB at the same currents (README, section Stretch noise figure). The pair's noise resistance is now on its budget and Rdeg's and the loads' within 30 % of theirs. The quad's noise reaches the loads at 915 MHz through the capacitance of its common sources, which the drawn core raises from 163 fF on the schematic to 223 fF at this condition. In that pass the followers' 116 ohm was four times the plan's figure, which predates their referral through the load impedance at 10 MHz (design review, findings m3 and S2). On the extracted core of that pass the DSB estimate at this condition was 9.94 dB, 0.4 dB above the schematic's (noise bench, ``signoff sim`` on 2026-12-24).

Neither the kit's models nor the capacitance-only extraction carry the gate resistance of the pair's fingers. From the drawn geometry (6 um fingers at L = 0.15 um, contacted at one end, 48.2 ohm per square of poly) each device has about 16 ohm, which adds about 0.1 dB. That is a hand estimate and was not simulated.

The stretch noise figure of 12 dB is met at every corner, supply and temperature with every block extracted, worst 10.86 dB at ss_cold, 85 C and 1.62 V (sign-off run of 2026-12-25), and at every corner crossing, worst 10.81 dB (README, section Corner crossings).

Linearity
---------

IIP3 is given in dBm available from the 100 ohm source, P = Vemf,rms^2 / (4 x 100 ohm), with the two tones at 915 and 920 MHz and the LO at 905 MHz. The third-order products fall at 5 and 20 MHz IF. The model's IIP3 carries the iip3 row; the transistor two-tone run at tt checks it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - single-tone a3/a1 at the pins, extracted
     - -9.03 /V^2
     - -11.92 /V^2
     - -6.62 /V^2
   * - IIP3 that a3/a1 predicts
     - -4.92 dBm
     - -6.09 dBm
     - -3.73 dBm
   * - IIP3 of the model's two-tone run
     - -5.07 dBm
     - -6.24 dBm
     - -3.87 dBm
   * - IIP3 of the transistors' two-tone run
     - -5.33 dBm
     -
     -

The figures are the model bench's in the sign-off run, with match low. The transistors' third-order products grow by 2.95 and 2.99 dB per dB between -29.9 and -24.9 dBm per tone, and their intercept lies 0.27 dB below the model's. Both lie about 8 to 9 dB above the plan's budget of -14 dBm. The core's second pass raised the gain by 3.5 to 4 dB and lowered the intercepts by only 1.1 to 1.3 dB, because the pins now take 0.76 of the source's EMF against 0.92 before, while a3/a1 at the pins nearly doubled. With match high the intercepts available from the source are 4.3 to 5.1 dB higher (Input match). The levels of both two-tone runs are set 25 and 20 dB below the intercept that the single-tone fit predicts.

.. image:: two_tone.png

The curves are from ``make two-tone-curve`` at tt, run on 2026-12-24 after the core's second pass: the model bench, then two-tone runs of its transistors and of its fitted model from -40 to -10 dBm per tone. The larger of the two third-order products is drawn. Below -35 dBm the transistors' products meet the window's leakage floor near -95 dBV. From -20 dBm both compress, the transistors' tone growing by 0.87 dB per dB from -25 to -20 dBm, and at -10 dBm both tones fall, the model's further, because its cubic term turns over. The dotted and dashed lines have slopes of 1 and 3 and are fitted to the levels at which each step grows the tone by 1 +/- 0.1 dB and the product by 3 +/- 0.3 dB per dB: -35 to -25 dBm for the transistors and -40 to -25 dBm for the model. They meet at -5.27 dBm for the transistors and -5.00 dBm for the model, within 0.07 dB of the two-tone runs in the table above.

The switching quad sets the compression at ss_cold. ``make compression`` (run on 2026-12-24) drives single tones at 915 MHz, with the model bench's LO, from -30 to -9 dBm, and reads each stage against the pin voltage: the pair's drain current at 915 MHz, and the quad's output current, the load voltage and the IF at 10 MHz. a3/a1 is fitted on -30 to -20 dBm, a stage's own share is its difference from the stage before, and a quad device's VDS is taken while its gate is within 10 % of the LO's flat top. The currents and saturation voltages come from the schematic of the core, whose device names the bench reads; on the extracted core (``--at currents=0``) it reads the nets alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - Run
   * - a3/a1 of the pair's drain current at 915 MHz
     - -3.94 /V^2
     - -4.02 /V^2
     - make compression, schematic of the core
   * - own share of the quad, from its output current at 10 MHz
     - -8.79 /V^2
     - -3.86 /V^2
     - make compression, schematic of the core
   * - own share of the loads, from out_p - out_n
     - -0.01 /V^2
     - -0.01 /V^2
     - make compression, schematic of the core
   * - own share of the followers, from if_p - if_n
     - -1.85 /V^2
     - -1.09 /V^2
     - make compression, schematic of the core
   * - a3/a1 at the IF pins
     - -14.59 /V^2
     - -8.98 /V^2
     - make compression, schematic of the core
   * - a3/a1 at the IF pins
     - -11.92 /V^2
     - -9.03 /V^2
     - make compression, extracted core
   * - input 1 dB compression at the IF pins
     - -17.8 dBm
     - -15.3 dBm
     - make compression, schematic of the core
   * - input 1 dB compression at the IF pins
     - -17.1 dBm
     - -15.3 dBm
     - make compression, extracted core
   * - quad's lowest VDS on the LO's flat top, at rest and at -15 dBm
     - 391 mV, -66 mV
     - 521 mV, 78 mV
     - make compression, schematic of the core
   * - quad's lowest VDS on the LO's flat top, at rest and at -15 dBm
     - 401 mV, -36 mV
     - 523 mV, 85 mV
     - make compression, extracted core
   * - lowest margin over VDSAT at -15 dBm: quad, pair, followers' sinks
     - -147, 596, -19 mV
     - -72, 509, 25 mV
     - make compression, schematic of the core

These figures are from ``make compression`` run on 2026-12-24 after the core's second pass, whose higher gain drives the quad and the followers harder for the same input: the quad's own share of a3/a1 at ss_cold rose from -3.91 to -8.79 /V^2, and the input 1 dB compression fell by 1.5 to 1.7 dB. The quad's DC levels are those of the first drawing, because the second pass changed no current. At ss_cold the quad starts with 130 mV less VDS than at tt: on the LO's flat top its gates sit at 1653 against 1533 mV, which lifts its common sources to 857 against 782 mV, and the load nodes sit at 1257 against 1313 mV on the 1.62 V supply (make compression, schematic of the core). At -15 dBm the conducting quad device is well into triode at ss_cold and the followers' sinks have just left saturation, while the pair keeps about 600 mV above its own saturation voltage. The extracted core's a3/a1 at ss_cold, -11.92 /V^2, equals the model bench's in the sign-off run.

Offset
------

The differential IF offset with the LO running and no RF, over 30 mismatch samples at tt with fixed seeds, has a mean of 0.61 mV and a sigma of 3.69 mV (offset bench, sign-off run and ``make curves``, extracted). Before the core's second pass it was a mean of -1.87 mV and a sigma of 4.62 mV: the dummy devices added to the core's netlist draw random values of their own, so the samples draw the core's devices differently, and the larger gain divides the followers' share of the offset. The loads are 2.85 um wide, so that their heads do not dominate, the quad pairs are interdigitated on their shared sources, and every matched device is a separate instance.

.. image:: offset_histogram.png

Power-down
----------

With en low, an inverter in bias makes en_b, a PMOS switch pulls the mirror gate vp to vdd, and NMOS switches pull vn, the start-up node and the three references vb_rf, vb_lo and vb_sf to vss. The start-up's always-on pull-up hangs from its own PMOS switch, which en_b opens, so that it draws nothing against the switch on the start-up node. The RF pair, the quad and the follower sinks then carry leakage only. The loads pull out_p and out_n to vdd, and each follower's source rises toward vdd less a threshold, because its sink is off. The IF pins are therefore not high-impedance in power-down. A powered-down follower with its gate at vdd would lift an IF line that another IP drives, so two IPs must not share an IF line.

The power_down bench holds en low with the supply up and the LO and RF running. It takes an operating point, then a 300 ns transient whose supply current is averaged over 181 LO periods, and reports the larger of the two, because an operating point can hide a latched state and the transient's residual error of about 1 nA exceeds the leakage at tt and ss_cold. The wake bench raises en through 1 kohm with a 1 ns edge, the supply up and the LO idle, and reports the last time at which any of vb_rf, vb_lo, vb_sf, g_p, g_n, lo_gp, lo_gn, out_p and out_n leaves its band of 1 % of its final value (2 mV for a node near 0 V). This is the start-up's hardest case, because the bias starts from its zero-current state with the supply already up.

Figures from the power_down, wake and function benches of the sign-off run, with the extracted core, each corner at its own supply and temperature:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - supply current with en low, LO and RF running
     - 0.017 uA
     - 0.001 uA
     - 0.254 uA
   * - IF pins' level with en low
     - 1525 mV
     - 1212 mV
     - 1730 mV
   * - wake time after en rises
     - 0.83 us
     - 1.17 us
     - 0.60 us
   * - function bench's supply current drift from 1.6 to 1.8 us
     - 0.0009 %
     - 0.064 %
     - 0.0006 %

The wake time at ss_cold, 1.17 us, misses the 1 us goal, which the first drawing of the core met with 0.995 us: the core's second pass raised Cc to 2.4 pF, which the RF gate replica charges with the gates, and the last node to settle is the load nodes, about 0.15 us after the gates. The wake row of 2 us holds, and the goal stands in ``signoff/pending``. The power-down current is leakage, and rises with temperature: 0.23 uA at ff devices, 85 C and 1.62 V in the corner crossings (README, section Corner crossings).

The RF gate replica carries 44 uA, four times the reference, so that it charges the pair's gates and rfin's coupling capacitors quickly. With the 11 uA replica of the first design and rfin's 19 kohm gate resistors, the slewing alone took 0.8 us and the sign-off function run at ss_cold was still settling 3 us after the supply ramp. The faster replica draws 33 uA more, 0.06 mW at 1.8 V, which is most of the rise in the sign-off run's power at tt from 1.49 to 1.56 mW; the gate resistors, halved to 9.5 kohm, carry no current. The pins' conductance rises by about 0.05 mS (0.77 to 0.82 mS at tt in the model bench's fit, before the core's second pass, whose Cc raised it to 4.5 mS), and the gate resistors' noise current stays below 1 % of the source's. The function bench's window opens at 1.6 us, 0.43 us after the worst wake time, where its supply current moves by 0.064 % at ss_cold, well within the 1 % at which the bench gives no figure.

Input match
-----------

With match high, the termination in rfin switches 96 ohm of res_high_po, six units of 3.75 um a side, across rf_p and rf_n through a 110 um nfet_01v8_lvt switch at its midpoint. The switch's on-resistance is at most 9.3 ohm at a pin DC level of 0 to 0.3 V, and with the pair's input admittance in parallel the pins present about 100 ohm differential, for use without the LNA. The switch is an NMOS alone, because a transmission gate would be off at mid-supply at the slow corner. The driver must therefore hold the pins within 0.3 V of vss whenever match is high (Operating conditions). With match low the switch is off at any pin DC level, and the termination loads each pin with its off-state capacitance only.

The match bench drives each pin in turn from its 50 ohm leg, with the pins' DC level set behind the legs, and takes the pins' two-port admittance, the differential input impedance and S11 against 100 ohm from 0.5 to 2 GHz. In the same run it swings the pins of a lone termination with match low 0.5 V each in opposite phase, and reports the capacitance that each pin sees at 915 MHz. The conversion and noise benches run with match high at 915 MHz, at 1.62 and 1.98 V and at -40 and 85 C.

Figures from the sign-off run of 2026-12-25, with every block extracted; the conversion and noise figures span the four supply and temperature conditions of each corner, and the intercepts are the model bench's:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - S11 against 100 ohm, worst from 0.5 to 1.5 GHz, pin DC 0 and 0.3 V
     - -10.77, -10.79 dB
     - -10.99, -10.99 dB
     - -10.35, -10.38 dB
   * - S11 at 915 MHz, pin DC 0 V
     - -12.88 dB
     - -13.28 dB
     - -12.40 dB
   * - S11 at 2 GHz, pin DC 0 and 0.3 V
     - -9.47, -9.48 dB
     - -9.49, -9.48 dB
     - -9.21, -9.23 dB
   * - differential input impedance at 915 MHz, pin DC 0 V
     - 72.2 - j28.2 ohm
     - 76.3 - j30.7 ohm
     - 67.9 - j25.1 ohm
   * - termination's load with match low, p and n pin, both pins at 0 V DC
     - 143, 140 fF
     - 144, 144 fF
     - 143, 138 fF
   * - the same, both pins at 0.3 V DC
     - 130, 126 fF
     - 134, 135 fF
     - 123, 122 fF
   * - conversion gain with match high, 1.62 and 1.98 V, -40 and 85 C
     - 14.57 to 15.70 dB
     - 15.05 to 16.28 dB
     - 13.80 to 14.79 dB
   * - the same with match low
     - 14.56 to 15.70 dB
     - 15.05 to 16.28 dB
     - 13.79 to 14.78 dB
   * - noise figure with match high, DSB estimate
     - 12.63 to 15.02 dB
     - 12.43 to 14.96 dB
     - 13.08 to 15.39 dB
   * - the same with match low
     - 8.05 to 10.48 dB
     - 8.27 to 10.86 dB
     - 7.91 to 10.26 dB
   * - pin voltage against source EMF at 915 MHz, match high and low
     - 0.44, 0.75
     - 0.46, 0.75
     - 0.43, 0.76
   * - IIP3 available from 100 ohm, model, match high and low
     - -0.58, -5.14 dBm
     - -2.81, -7.05 dBm
     - 1.48, -3.57 dBm

.. image:: s11.png

The S11 curves above are from ``make s11-curve``, the match bench at the three corners at a pin DC level of 0 V, with the extracted core. S11 is worst at the top of the band, where the pair's gate capacitance, through rfin's coupling capacitors, pulls the input impedance capacitive. Since the core's second pass each pin also drives the opposite source through Cc, at 2.4 pF, so the margin to -10 dB is 0.5 to 1.3 dB in the band, and at 2 GHz S11 misses the stretch row s11_2g at every corner, by 0.3 to 0.6 dB; the goal stands in ``signoff/pending``.

The gain from the pins to the IF pins does not change with match: the termination loads the source, not the pair, and the two gains agree within 0.005 dB at every condition. From the source's EMF the termination takes the pin voltage from about 0.76 to 0.45, so the noise figure rises by 4.1 to 5.2 dB, to at most 15.74 dB, and the intercept available from the source rises by 4.3 to 5.1 dB. The termination's thermal noise is in the noise bench's figure, and the noise bench refuses a run with match high in which any of its twelve resistor units makes no noise.

With match low the termination's switch loads each pin with its drain junction, its gate overlap and its drain-to-source capacitance, and the resistors with their poly's capacitance to the substrate. The figures above hold only with the two pins at exactly the same DC level, as the match bench drives them from one node: the off switch then sits at zero drain-source voltage. Any DC difference between the pins, such as a driving LNA's own offset, makes one end the switch's source in the kit's model and moves the switch's channel charge onto one pin, which then carries up to about 60 fF more than the other, as the corner crossings show (README, section Corner crossings). With 0 V of pin DC the worse pin then fails the 150 fF budget at tt and ff_hot. With the pins at equal levels the termination costs 0.05 to 0.08 dB of noise figure and at most 0.001 dB of gain (README, section Results).

Zero-IF mode
------------

With zif high, the servo closes a loop around the IF path that drives the differential IF offset to zero, so that a receiver can place its LO on the RF channel and take its signal down to a few tens of kHz. It senses if_p and if_n, so the followers' own offset lies inside the loop. Gm1, a PMOS pair, integrates the IF difference on C_I, a PMOS source follower lifts the integrator's voltage by one source-gate voltage, and the correction pair Gm2, with its drains on out_p and out_n, steers its tail current I_c between the two loads. A positive if_p - if_n raises the integrator and draws more current from out_p, which is negative feedback. With zif low, or with en low, which takes vb_sf to vss, the pass gate that feeds the servo's references from vb_sf opens, a switch holds the integrator at vss and the servo draws nothing; its drains then only load out_p and out_n.

The loop has one pole at the integrator, so its unity-gain frequency is the IF path's high-pass corner, and its gain at DC is set by the integrator's output resistance R_o1:

.. math::

   f_{HP} = \frac{G_{m1}\, g_{m2}\, R_L A_{sf}}{2 \pi C_I}, \qquad T_0 = G_{m1} R_{o1}\, g_{m2} R_L A_{sf}, \qquad \Delta V_{IF,max} = I_c R_L A_{sf}

where G_m1 is the gm of one input device, g_m2 the degenerated transconductance of the correction pair, 1/(R_s + 1/g_m), and R_L A_sf the load and follower from a differential current at the loads to the IF pins. Below the corner a residual offset of the loop's own remains: Gm1's input offset appears at the IF pins unchanged, and the mixer's, the followers' and Gm2's are divided by T0.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - sense resistors
     - res_high_po, 0.35 um by 110 um, 100 kohm, from each IF pin to Gm1's gate
     - Gm1's 2.7 pF a side would load the followers three times as much as the IF pins' 1 pF; behind them each pin sees 30 fF, and the loop a pole near 0.6 MHz
   * - Gm1 input pair
     - pfet_01v8_lvt, W = 60 um, L = 20 um
     - 1200 um2 a device for 0.55 mV of offset at 1 sigma; lvt for an input common mode down to 0.25 V
   * - self-cascodes on the pair
     - pfet_01v8_lvt, W = 300 um, L = 1 um
     - the kit's lvt PMOS saturates near 36 V of Early voltage, so the input devices alone give Gm1 R_o1 near 54 dB
   * - Gm1 mirror
     - nfet_01v8, W = 16 um, L = 20 um, with W = 8 um, L = 1 um cascodes
     - moderate inversion, so that its offset, referred to the input, stays under the pair's; about 0.18 V across it
   * - C_I
     - three cap_mim_m3_1 of 29 um a side, 5.1 pF
     - a MOS capacitor near 0.8 V at ss_cold would sit in depletion
   * - level shift
     - pfet_01v8_lvt follower, W = 40 um, L = 1 um, at 1.1 uA
     - the correction pair's gates sit near 1.1 V, above what a PMOS-input integrator reaches
   * - Gm2
     - nfet_01v8_lvt, W = 5 um, against nfet_01v8, W = 10 um, both L = 1 um, each over 6.5 kohm of res_high_po
     - the threshold difference sets the integrator's rest just above the IF common mode, inside its range; the second gate sits on Gm1's tail node, which carries the IF pins' common mode and no difference
   * - I_c
     - nfet_01v8, W = 9 um, L = 0.5 um, 2.25 times the sink reference
     - 25 uA at tt for a range of at least 30 mV at every corner

The correction pair runs near 80 uS, not the 45 uS that the plan allowed for its noise. With the integrator's range bounded by the IF common mode, 45 uS would take out about 20 mV, and in the noise bench the servo's whole output noise at 1 MHz is 7 nV/sqrt(Hz) at the IF pins of 39 nV/sqrt(Hz) at tt. The servo draws 28 uA at tt, 19 uA at ss_cold and 40 uA at ff_hot with zif high (servo_loop deck, schematic of the core, against the same deck with zif low).

Figures of the servo, from the servo_loop, zif_offset, zif_settle and baseband benches of the sign-off run, with the extracted core and the servo's schematic, each corner at its own supply and temperature:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - high-pass corner, loop's unity-gain frequency
     - 23.8 kHz
     - 12.3 kHz
     - 38.5 kHz
   * - loop gain at DC
     - 55.1 dB
     - 55.3 dB
     - 52.2 dB
   * - phase margin
     - 84.6 degrees
     - 86.8 degrees
     - 81.6 degrees
   * - correction range at the IF pins, smaller way, to within 1 mV
     - 36.1 mV
     - 31.4 mV
     - 32.4 mV
   * - settling after zif rises, to within 1 mV
     - 25.8 us
     - 48.9 us
     - 16.5 us
   * - conversion gain at 1 MHz, RF 916 MHz, LO 915 MHz
     - 15.32 dB
     - 14.80 dB
     - 15.10 dB

The residual offset with zif high, from 30 mismatch samples at tt in the sign-off run, reads -1.50 and +1.43 mV at 3 sigma about the mean (sigma 0.49 mV), against 11.1 mV at 3 sigma with zif low. It is the mean of the two static LO states' operating points with the loop closed; the part that the LO's switching adds is left out, because a transient would need many servo time constants at 10 ps steps. The correction range is read from DC test currents into the load nodes, 2 uA apart, so it is known to about 7 mV. The settling runs from the integrator held at vss, so it includes the integrator's slewing, at about 0.2 V/us at tt.

.. image:: if_response.png

The IF path's response is from ``make if-response-curve``: an AC test current into the load nodes with the quad static, with the servo closed, against the same path with zif low at 10 MHz. It rises at 20 dB per decade below the corner, peaks by 0.5 to 1.0 dB between 0.1 and 0.3 MHz, where the pole of the sense resistors and the loop's other poles meet it, and is within 0.1 dB of the 10 MHz gain at 1 MHz (``make if-response-curve``, run on 2026-12-24 with the sense resistors, before the core's second pass, which left the load nodes, the followers and the servo as they were; it was not run again).

The second-order intercept is taken with zif low from the offset bench's second run: a -20 dBm tone at 915 MHz shifts the differential IF DC by a few tens of uV through the quad's and the loads' mismatch, and IIP2 = P_in + 20 log(V_IF / (2 dV_DC)), with V_IF the tone's IF amplitude in the same run. Over 30 mismatch samples at tt the worst sample reads +37.5 dBm (offset bench of the sign-off run, extracted core), which meets the row of +35 dBm and misses the goal of +45 dBm in 8 samples.

The noise figure at 1 MHz baseband with zif high is an estimate from ``.noise``. The white terms on the RF side come from the noise bench's static quad at 915 MHz. The baseband terms are the output noise at 1 MHz with the quad balanced at the LO's mid level, where the RF pair's noise reaches the loads in common mode, less the quad devices' own. The quad's flicker is moved to baseband by the two mechanisms of Darabi and Abidi (Noise in RF-CMOS mixers: a simple physical model, the sections on the switching instants and on the common-source capacitance): each pair's gate noise v_n shifts its switching instants, i_o = 4 I v_n / (S T), and charges the capacitance C_P on its common source, taken here as 2 v_n omega_LO C_P / pi, which is an upper estimate. v_n comes from a replica of one switching pair as drawn, at a quad device's current, the slope S from the LO's fundamental at the gates through loin, and C_P from how the common source follows a common drive of the gates at 905 MHz. At tt, 1.8 V and 27 C, from ``signoff sim`` runs of the noise bench with zif high on 2026-12-24, before and after the core's second pass (the first with the servo's inputs as they were before its sense resistors):

.. list-table::
   :header-rows: 1

   * - Term at the IF pins, 1 MHz
     - First drawing
     - Second pass
   * - output less the quad, balanced quad (loads, followers, servo, bias)
     - 31.1 nV/sqrt(Hz)
     - 27.9 nV/sqrt(Hz)
   * - quad flicker moved to baseband, both pairs
     - 30.4 nV/sqrt(Hz)
     - 22.3 nV/sqrt(Hz)
   * - of which the switching instants, per pair, as output current
     - 0.63 pA/sqrt(Hz)
     - 0.63 pA/sqrt(Hz)
   * - of which the common-source charging, per pair, as output current
     - 5.92 pA/sqrt(Hz)
     - 4.22 pA/sqrt(Hz)
   * - C_P, the capacitance on one common source
     - 326 fF
     - 233 fF
   * - LO slope at the gates, from its fundamental
     - 3.56 V/ns
     - 3.56 V/ns
   * - double-sideband noise figure at 1 MHz
     - 18.2 dB
     - 14.9 dB

With the quad at L = 0.26 um and followers of 160 um at L = 0.3 um the figure meets the row of 16 dB at every condition, worst 15.58 dB at ss_cold, 85 C and 1.62 V (11.47 to 15.58 dB, sign-off run of 2026-12-25, every block extracted). After the core's second pass, with the first quad and followers, it missed at 3 of 12 conditions, worst 16.92 dB, and before that pass at 11 of 12, worst 20.73 dB. The common source's charging still dominates the quad's term; the shorter quad loads the LO path less, so the slope at its gates is steeper, and the larger followers take most of their own flicker away (README, section Zero-IF servo, where the recorded trials are given).

Model
-----

``model/downmix.va`` is a behavioural model of downmix with the same ports, compiled by OpenVAF (``make model``). The model bench (``benches/model.py``, run by signoff at every corner) fits it from block runs of that corner on the extracted core, runs it, and compares it with the transistors.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
     - Fitted from
   * - RF pins
     - g and C from each pin to vss
     - AC of the pins, quad static, at 915 MHz
   * - transconductance
     - i = gm (u + k3 u^3), u = vpin (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)(1 + s/wp3)) on internal RC nodes
     - AC from 0.1 to 2.5 GHz, quad static, load impedance divided out
   * - third-order term
     - k3 = (a3/a1) / abs(H(915 MHz))^2
     - single-tone transients of the whole circuit, LO running, 915 MHz, read at the IF pins
   * - commutation
     - (1 - t) tanh(vg/Vk) + t tanh(vg/Vt) of the quad-gate voltage vg
     - DC sweep of the quad gates about vb_lo, with the static gain at each step
   * - LO path
     - vg = A (lo_p - lo_n), one pole, and g and C on each LO pin
     - AC of the LO path through loin to the loaded quad gates at 905 MHz
   * - loads
     - RL and CL on each side
     - AC of the load nodes with a test current, 10 MHz to 1 GHz
   * - followers
     - Asf, output resistance and capacitance, with 1 pF in place
     - AC at 10 MHz
   * - noise
     - white noise at the pins, sized to the excess of F_static
     - the noise bench's two .noise runs
   * - power-down
     - with en low, RF and IF currents off, outputs at the followers' power-down level, supply current i_pd
     - an operating point with en low
   * - termination
     - with match high, g_match and C_match across the RF pins, with the thermal noise of g_match
     - AC of the pins at 915 MHz with match low and high, the difference

Only continuous-time operators are used. The commutation is a smooth function of the quad-gate voltage, so the model needs no event. The model's figures against the transistors at each corner, from the model bench of the sign-off run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - conversion gain, transistors
     - 15.30 dB
     - 14.81 dB
     - 15.05 dB
     -
   * - conversion gain, model
     - 15.59 dB
     - 15.07 dB
     - 15.37 dB
     -
   * - gain error, magnitude
     - 0.28 dB
     - 0.26 dB
     - 0.32 dB
     - 1 dB
   * - gain error with match high, magnitude
     - 0.28 dB
     - 0.26 dB
     - 0.32 dB
     - 1 dB
   * - pin voltage, model against transistors, match low and high
     - -0.011, -0.002 dB
     - -0.006, 0.001 dB
     - -0.018, -0.004 dB
     - 0.2 dB
   * - switching efficiency, model
     - 0.978
     - 0.976
     - 0.978
     -
   * - switching efficiency, implied by the transistors
     - 0.945
     - 0.944
     - 0.942
     -
   * - IIP3 error, magnitude
     - 0.27 dB
     -
     -
     - 2 dB
   * - IIP3 with match high, model
     - -0.47 dBm
     - -1.97 dBm
     - 1.22 dBm
     -
   * - F_static, model against noise bench
     - 9.02 / 9.02 dB
     - 8.63 / 8.63 dB
     - 9.41 / 9.41 dB
     -

The model's gain is 0.26 to 0.32 dB high, as is its switching efficiency: the steering curve is static, so it does not hold what the quad loses while its common sources follow the LO at 905 MHz. The transistor conversion run is no input to any fit, so that comparison can fail.

Layout
------

Every block is drawn on the kit's device generators and passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS against its schematic, in its own configuration (``signoff run signoff/BLOCK.toml``). The blocks are not yet placed and wired together, so the sum of their areas is a lower bound on the IP's.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Extracted wiring
     - Matching
   * - bias
     - 79.3 by 91.9 um
     - 7279 um2
     - 456 fF
     - K pair in five rows on a common centroid, mirror and outputs interleaved in one diffusion, Rb between its replicas' resistors
   * - core
     - 83.3 by 125.3 um
     - 10427 um2
     - 626 fF
     - RF pair in ten islands on a common centroid, each quad pair interdigitated on its shared source, Cc, Rdeg, Cdeg, CL and RL in mirror image
   * - loin
     - 58.3 by 52.3 um
     - 3044 um2
     - 119 fF
     - capacitors and bias resistors in mirror image
   * - rfin
     - 144.3 by 93.3 um
     - 13451 um2
     - 832 fF
     - input capacitors (2 by 2 units of 29.5 um a side), bias resistors and termination in mirror image, the switch on the axis
   * - servo
     - 101.1 by 126.0 um
     - 12743 um2
     - 1314 fF
     - input pair, cascodes and mirror in units D A B B A D with dummies, sense and tail resistors side by side
   * - sfbuf
     - 25.3 by 16.8 um
     - 423 um2
     - 60 fF
     - one cell for both followers

Dummy fingers and dummy devices sit on a rail. Of rfin's and the servo's wiring, 624 and 227 fF lie between MIM top plates and their own bottom plates, in parallel with the capacitors.

.. image:: bias_layout.png

.. image:: core_layout.png

.. image:: loin_layout.png

.. image:: rfin_layout.png

.. image:: servo_layout.png

.. image:: sfbuf_layout.png
