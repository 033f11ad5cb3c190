Design failures
===============

Each entry records a failure met while designing, with its cause and the fix now in the design.

Reference voltage 1.47 times the ideal value
--------------------------------------------

The bias core was first sized for V(Rb) = UT ln K, which gives Rb = 5.4 kohm for a 10 uA reference. At the typical corner the core settled with V(Rb) = 79 mV against UT ln 8 = 53.8 mV, so every branch ran 1.47 times its planned current and the startup bench refused the run.

*Cause.* With the K device's body at vss, V(Rb) = UT ln K only when the threshold moves with source voltage by exactly the subthreshold slope factor less one. The kit's nfet_01v8 has a slope factor near 1.42 at L = 1 um and a much smaller body-effect slope, so V(Rb) is close to 1.47 UT ln K at every corner (1.468 at tt, 1.477 at ss_cold, 1.49 at ff_hot). Changing the length (0.5 to 4 um) or using nfet_01v8_lvt moved the ratio only between 1.40 and 1.57.

*Fix.* Rb is 68 um of res_high_po at 2.85 um width (7.9 kohm), which gives the 10 uA reference. The startup bench centres its 20 % band on 1.47 UT ln K, the value that the core gives at tt, so that a zero state or a wrong state still gives no figure.

PMOS mirror without headroom at 1.62 V
---------------------------------------

The first mirror used pfet_01v8 at L = 1 um, whose source-gate voltage at 10 uA is about 1.1 V. At 1.62 V and -40 C that leaves no room for the quad replica stack beneath it.

*Cause.* The kit's standard PMOS has a threshold near -1 V at long channel.

*Fix.* Every mirror device is pfet_01v8_lvt (source-gate voltage near 0.55 V at 10 uA).

Quad replica stack above the supply
-----------------------------------

With nfet_01v8 for the quad, vb_lo is the RF replica's gate voltage (0.65 to 0.75 V) plus a quad gate-source voltage with body effect (0.85 to 0.95 V), which reaches 1.6 V at the slow cold corner and leaves the PMOS that feeds the stack in triode at 1.62 V.

*Cause.* The nfet_01v8 threshold at short channel is near 0.73 V, and the quad source sits 0.6 V above vss.

*Fix.* The quad and its replica are nfet_01v8_lvt at L = 0.35 um. vb_lo is 1.27 V at tt.

Follower noise referred through the wrong load impedance
--------------------------------------------------------

The first noise figure estimate referred the follower noise at 10 MHz through the static 915 MHz gain from the source to the load nodes. In a run of the noise deck at tt, 1.8 V and 27 C, on the schematic, this made the follower term 12.1 kohm, input-referred, and the estimate 22.2 dB double-sideband.

*Cause.* In use the quad has moved the signal to 10 MHz before it reaches the load, where the load presents 4.15 kohm differentially and not the 0.51 kohm that it presents at 915 MHz.

*Fix.* The follower term is scaled by abs(ZL(10 MHz)) / abs(ZL(915 MHz)), both from an AC run of the same deck. The follower term is now 180 ohm and the estimate 11.3 dB at tt.

ngspice plots in the noise and operating-point decks
----------------------------------------------------

``setplot noise1`` failed after earlier AC runs, because ngspice numbers its plots over the whole session, and a vector made with ``let`` after one ``op`` was not visible after the next one.

*Fix.* Each deck writes the current plot right after its ``noise`` command, and keeps values across analyses in ngspice variables (``set``) or recomputes them from the new plot.

Planted start-up fault counted as an error
------------------------------------------

With the start-up device's gate tied to vss, the first full sign-off run did not catch the fault. The bias self-started at tt and ff_hot through leakage, and at ss_cold the startup bench refused to give a figure.

*Cause.* A bench that gives no figure is an error, not a miss, so no item of the startup row went from pass to fail.

*Fix.* A bias that ends outside 20 % of its expected reference, or whose start-up branch still conducts, has not settled. The bench then prints settled = 0 and takes settle_us as the whole 4 us tail after the supply arrives, which fails the 2 us limit. With the fault, the ss_cold runs read 4.0 us, and the tt run settles in 0.70 us instead of 0.11 us.

Dummy fingers counted as devices by LVS
---------------------------------------

The first drawing tied the gate of each island's end dummy finger to its guard ring, with the dummy's source and drain both on the outer source strip. LVS found 4 nfet_01v8 and 6 nfet_01v8_lvt devices against 2 and 4 in the schematic, and extra gate and body pins on vss.

*Cause.* A dummy with its gate on vss and its source and drain on s1 is not shorted in every terminal, so the comparison keeps it as a device of its own.

*Fix.* Each dummy finger's gate pad is joined in local interconnect to the outer source strip beside it, so gate, source and drain share one net (s1, s2, d1 or d2) and the dummy is dropped as shorted. The dummies still carry their junction capacitance in the extracted netlist.

Load-node links too close to the load capacitors
-------------------------------------------------

The met3 links that carry out_p and out_n up to the load capacitors' top plates first ended 0.8 um from the capacitors' MIM layer, and Magic's rules reported capm.11 (1.34 um from a MIM capacitor to unrelated metal3) at four places.

*Fix.* The via3 at the end of each link moved 0.7 um down, and the top plate is reached by a short met4 jog.

Shorted load dummies failed the resistor noise check
-----------------------------------------------------

The first noise run on the extracted core gave no figure, because the noise bench required every resistor body in the core to make noise, and the two dummy load resistors make none.

*Cause.* Each dummy has both ends on vdd, so its thermal noise reaches no output.

*Fix.* The bench counts the core's resistor bodies that make noise and requires at least the four that carry signal (RL1, RL2, Rdeg1, Rdeg2). A negative or non-finite density still refuses the run.

Transconductance fit with two poles
-----------------------------------

The model's first transconductance had one zero and two poles, fitted from AC over 0.1 to 4 GHz. At tt the fit missed the extracted core's data by 2.4 dB and 25 degrees, and the model's gain was 0.7 dB above the transistors'.

*Cause.* Above the zero the response falls through more than two poles (the source nodes, the quad's common sources and the gate division), and the fit spent its two poles on the top of the band.

*Fix.* One zero and three poles, fitted over 0.1 to 2.5 GHz, the datasheet's band with a margin. The worst miss is 0.07 dB at tt and 0.26 dB at ss_cold.

Steering curve with one tanh
----------------------------

With a single tanh fitted to the steering curve, the model predicted a switching efficiency of 0.995 at tt against 0.942 implied by the transistor conversion run.

*Cause.* The static gain still rises by 8 % from a gate difference of 0.3 V to 0.6 V, as the on device gains overdrive, while the gates reach only 0.5 V. One tanh saturates early and misses that tail by up to 4 %.

*Fix.* The steering curve is a fast tanh plus a slow one with its own share (0.12 of the curve, knee 0.43 V, at tt), which fits within 2 % and predicts 0.975. The rest is the quad's loss at 905 MHz, which a static curve cannot hold, and stays in the gain error (0.22 to 0.35 dB).

Third-order products buried in window leakage
---------------------------------------------

The first two-tone runs read the products with a plain 200 ns window. Between levels 5 dB apart the products grew by 1.3 to 4.2 dB per dB at tt, and by 0.7 dB more or less from one window position to the next.

*Cause.* The IF settles slowly after the LO starts (the output common mode still moves by 1 mV in 100 ns at 300 ns), and a plain window lets the 10 and 15 MHz tones leak into the 5 and 20 MHz bins at about 60 dB below them.

*Fix.* Two-tone runs take a Hann-weighted window of 400 ns, which puts every tone two bins from its neighbours, and the products then hold within 0.15 dB from window to window. Single-tone runs keep the plain 200 ns window, because the settling scales every level alike and cancels in the compression.

Starved followers still settling in the model's two-tone run
------------------------------------------------------------

Under the planted follower fault at ss_cold the model's lower product grew by only 2.67 dB per dB, so the bench withheld the model's IIP3.

*Cause.* With 0.67 uA sinks the model's output resistance is 55 kohm, whose pole with the 1 pF load settles over about 50 ns, still moving at 100 ns when the window opened.

*Fix.* The model's two-tone runs settle for 400 ns more before their window, which costs little because the model runs in seconds. The slopes are then 2.99 and 3.01 dB per dB.

Compression fit bent by higher orders at ss_cold
------------------------------------------------

At ss_cold the single-tone levels from -30 to -15 dBm compressed by 0.05, 0.18 and 0.98 dB, and the cubic fit through all four missed a point by 0.066 dB, so the model bench gave no figure.

*Cause.* The top level, just inside 1 dB of compression, was already bent by fifth-order terms.

*Fix.* The fit drops the top points, one at a time, while it misses any by more than 0.03 dB, and needs at least three. At ss_cold it keeps the lowest three.

Power-down current read as negative at ss_cold
----------------------------------------------

The first power-down bench averaged the supply current of a 500 ns transient with the LO running over whole LO periods. At ss_cold it read -8.3 nA, the same in every 100 ns of the run, against 0.05 nA from the operating point, and a figure that meets its maximum only by being negative fails.

*Cause.* The LO's edges drive displacement currents of about 150 uA through the quad's gate-drain capacitance and the loads into the supply. At ngspice's default relative tolerance of 1e-3 the residual error of each step does not cancel over a period and leaves a steady error of several nA, larger than the leakage at ss_cold.

*Fix.* The transient runs at a relative tolerance of 1e-5, which leaves about 1 nA, and the bench reports the larger of the operating point's current and the transient's mean. The transient still catches a latched state, and the operating point is exact where the leakage is smaller than the transient's error.

Termination resistors multiplied by m read as one
-------------------------------------------------

The first trial of the termination gave each half as one res_high_po_5p73 instance with ``mult=8 m=8``. The termination read 750 ohm differential at tt, the value of one unit a side, against the 96 ohm planned.

*Cause.* ngspice drops ``m`` on an instance of the kit's fixed-width resistor, whose subcircuit passes ``mult`` to its mismatch terms only and calls the scalable model inside. Nothing warns.

*Fix.* Each half is an array of separate units (``Rt_p[5:0]`` in rfin), which xschem writes as one instance a unit. Every kit resistor in the design keeps ``mult=1``.

Termination switch of 60 um above 10 ohm
----------------------------------------

The switch was first drawn at the architecture's 60 um of nfet_01v8_lvt at L = 0.15 um. With its gate on the supply it measured 14.3 to 16.8 ohm at tt and 13.6 to 17.3 ohm at ss_cold for pin DC from 0 to 0.3 V, against at most 10 ohm.

*Cause.* 1.3 V of gate drive at 0.3 V of pin DC leaves about 0.8 V of overdrive with body effect, which gives about 1 kohm um at L = 0.15 um, with the diffusion's series resistance on top.

*Fix.* The switch is 110 um in 11 fingers of 10 um, 9.3 ohm at worst over the three corners. Its off-state load is about 0.1 pF a pin, more than the 60 um switch, and stays within 0.15 pF with the resistors at six units (below).

Off-state load above 0.15 pF at ff_hot
--------------------------------------

The second sizing, eight 5.5 um units a side and a 120 um switch in 15 fingers, loaded one pin with 155 fF at ff_hot and 140 fF at tt with match low, against at most 150 fF a pin.

*Cause.* The switch alone adds about 0.8 fF per micron of width to the pins: junction area and gate-edge sidewall at zero bias, gate overlap, and the drain-to-source capacitance, which the opposite pin's swing doubles. The kit's model also splits that load unevenly between the two pins when the switch is off at zero drain-source voltage (112 fF and 47 fF for the switch alone at ff_hot), and which pin takes the larger share changes with the number of fingers, so the worse pin carries about 20 fF more than the mean.

*Fix.* Six units of 3.75 um a side (21 fF of poly a side at tt against 37 fF) and 110 um of switch. The worse pin then carries 117 fF at tt, 107 fF at ss_cold and 133 fF at ff_hot, with a mean over both pins of 102 to 105 fF.

Model noise silenced by the termination's noise
-----------------------------------------------

The model's first termination made its thermal noise with ``white_noise(4 k T g_match terminated)``, where ``terminated`` follows the match pin. With it, the model's input noise disappeared from ``.noise`` whatever the state of match, and with an ideal source across the pins every output noise, the test deck's resistors included, read zero.

*Cause.* In OpenVAF, a noise power that depends on a node voltage drops the model's other noise sources from ngspice's noise analysis. A power that depends on parameters alone works.

*Fix.* The termination's noise current, of constant power 4 k T g_match, flows into an internal node through r_unit, and the termination carries terminated times that node's voltage over r_unit between the pins. The model's tests check the input noise with match low and the termination's noise with match high.

Match-high noise runs without a figure after the termination became a cell
--------------------------------------------------------------------------

Once the termination moved from rfin's schematic into its own cell, every noise run with match high in the sign-off run gave no figure: no noise generator matched the pattern of the termination's resistor bodies.

*Cause.* The bench's check that all twelve units make noise named them ``r.xrfin.xrt_p[...]``, and the new level of hierarchy renamed them ``r.xrfin.xtermination.xrt_p[...]``.

*Fix.* The pattern names the termination's instance. The check refused the runs rather than pass them without the termination's noise, as it is meant to.

Servo loop gain of 27 dB with a plain PMOS input pair
-----------------------------------------------------

The first integrator was a pfet_01v8_lvt pair of W = 10 um and L = 10 um on the cascoded NMOS mirror. Its loop gain at DC was 26.6 dB at tt against at least 40 dB.

*Cause.* The kit's lvt PMOS stops gaining output resistance beyond L = 8 um: gm over gds at 0.56 uA reads 121, 265, 513 and 520 for L = 2, 4, 8 and 20 um at W = L, an Early voltage near 36 V. The integrator's output resistance is then the input device's own, and Gm1 R_o1 stays near 54 dB whatever the length.

*Fix.* Each input device drives the output through a self-cascode: a second device on the same gate, 100 times the first's W over L, whose source holds the input device's drain about 0.25 V below its source. T0 is 52.2 to 55.3 dB over the three corners in the sign-off run.

Integrator output range too narrow for the correction pair
----------------------------------------------------------

With the correction pair's gates fed from the integrator directly, the loop needed the integrator near 1.0 V, while a PMOS input pair at an input common mode of 0.46 V (ss_cold) can lift its output only to about 0.8 V.

*Cause.* The correction pair is degenerated for noise, so its gates sit a tail drop, a resistor drop and a threshold above vss, near 1.0 V, and the integrator's output lies below its input common mode plus one source-gate voltage.

*Fix.* A PMOS source follower lifts the integrator by a source-gate voltage into the gate of MCp. The other gate, MCn's, sits on the input pair's tail node, which carries the IF pins' common mode and no difference, and MCn is an nfet_01v8 against MCp's nfet_01v8_lvt, so that the integrator rests just above the IF common mode, inside its range, at every corner.

Correction range one-sided at ss_cold
-------------------------------------

With both correction devices of one type, a differential current of +4 uA injected into the load nodes at ss_cold was corrected to within 1 mV and -4 uA was not: MCp's gate could rise only 0.19 V before its follower's source ran into vdd.

*Fix.* The threshold difference between MCp (lvt) and MCn (nfet_01v8) sets the lifted gate's rest below the tail node, and MCp's width (5 um against MCn's 10 um) and the follower's (40 um) place the integrator's rest where it has room both ways at every corner. The resistors in the correction pair were shortened to 6 um (6.5 kohm), for a transconductance near 80 uS. The servo_range row then reads 31.4 mV at ss_cold, 36.1 mV at tt and 32.4 mV at ff_hot (servo_loop bench, ``signoff sim`` on 2026-12-24).

Residual offset of 2.4 mV at one sigma
--------------------------------------

The first zif_offset run of 30 mismatch samples at tt read a sigma of 2.4 mV against 0.67 mV for the 2 mV row at 3 sigma.

*Cause.* The input pair of 100 um2 and a mirror of 32 um2 in weak inversion. Trials of each size alone showed the kit's pfet_01v8_lvt mismatching about 12 mV um, against the 5 mV um that the plan assumed, and the mirror's share referred to the input close to its own.

*Fix.* The input devices are W = 60 um and L = 20 um (1200 um2) and the mirror W = 16 um and L = 20 um in moderate inversion, with the cascode bias resized so that the mirror keeps about 0.18 V. The sigma is 0.55 mV and the row reads -1.68 and +1.62 mV at 3 sigma about the mean.

Positive loop latched in the loop bench
---------------------------------------

With the integrator's inputs swapped, the servo_loop bench's operating point settled with the integrator at a rail, the loop gain at DC read 0.01, and the bench gave no figure, which would leave the planted fault uncaught.

*Cause.* The inductors close the loop at DC, so a positive loop finds its latched state, around which it has no gain.

*Fix.* When the straight DC closure leaves the IF difference above 1 mV, the bench closes it crossed. Both closures hold the same balanced point, where if_p equals if_n, so a positive loop is measured there and reads a phase margin near -90 degrees.

Off-share check tripped by the servo
------------------------------------

With zif high, the noise bench's off-share runs, which pull one side of the pair off, read 10.3 % against 1 %.

*Cause.* The servo answers the large IF difference by steering its whole correction current into the off side's load, which the check reads as quad leakage.

*Fix.* The off-share runs hold zif low and restore it afterwards.

Switching pairs' gain cancelled at the balanced quad
----------------------------------------------------

The first baseband noise deck read each switching pair's gain from a differential drive of the quad gates at the LO's mid level, and found 1e-5.

*Cause.* The two pairs share their gates in opposite sense, so the LO itself cancels at the loads, which is the point of a double-balanced quad. Their noise does not cancel, because each device's is its own.

*Fix.* A replica of one switching pair as drawn (nfet_01v8_lvt, W = 40 um, L = 0.35 um, four fingers), at a quad device's current and the loads' level, gives the pair's gate-referred noise and transconductance.

ngspice elements on inner nodes
-------------------------------

A test current placed from the deck on xcore.d1 did not reach the core's common source: ngspice made a new top-level node of that name, so the current flowed nowhere.

*Fix.* The capacitance at the common source is read from how v(xcore.d1), which a deck may read, follows a common drive of the quad gates at 905 MHz, with the quad's transconductance from the replica pair.

Follower fault no longer caught after the servo
-----------------------------------------------

The first sign-off run with the servo ended SIGNOFF FAIL: the planted follower fault (sinks starved to 0.67 uA) read a model IIP3 of -19.5, -16.5 and -19.4 dBm at the three corners, above the -22 dBm that the iip3 row must miss.

*Cause.* Gm1's input devices, 1500 um2 of gate a side, loaded each IF pin with 2.2 pF with zif low and 2.7 pF with zif high, more than twice the 1 pF that the pins drive. With starved followers the IF pole fell far below 10 MHz, and the model's fit of the whole circuit changed with it. In normal operation the load cost only 0.02 dB of gain at 10 MHz.

*Fix.* A 100 kohm res_high_po from each IF pin to Gm1's gates, so that each pin sees 30 fF of the servo. The loop gains a pole near 0.6 MHz and its phase margin falls from 87 to 82 degrees at worst. With the fault the model's IIP3 reads -20.3, -23.4 and -21.7 dBm at ff_hot, ss_cold and tt, so the row catches it at ss_cold.

Cross-coupling capacitor against the degeneration capacitor
------------------------------------------------------------

The first drawing of the core's second pass failed DRC with 112 errors of capm.11: each Cdeg's bottom plate, on vss, lay 1.09 um from the edge of the neighbouring Cc's MIM, where the rule asks 1.34 um to unrelated met3.

*Cause.* The kit's generator places a capacitor's contact strip on one side, so a mirrored cell's MIM is not centred on its placement point, and the spacing was taken from the placement points.

*Fix.* The Cc columns sit 0.3 um closer to the core's axis and Cdeg 0.6 um further out; the guard ring grew by 1.2 um a side to hold them.

Cdeg removed with the first Cc
------------------------------

Taking Cdeg out while Cc stayed at 0.6 pF raised the noise figure at ss, 85 C and 1.62 V from 12.99 to 13.75 dB in a schematic proxy of the drawn core, where the same change with Cc at 1.2 pF or more lowered it.

*Cause.* The cross-coupling's gain on the signal against the pair's own noise is |Y + j omega Cc| / |Y|, with Y the source node's admittance to ground. With a small Cc, Cdeg is what shunts Rdeg's noise and holds the source's impedance down at RF; only once Cc is several times Cdeg does the coupling carry the source node.

*Fix.* Cc at 2.4 pF, two 24.3 um units a side, and Cdeg kept at 0.25 pF, so that the RC degeneration keeps its zero and Rdeg its shunt.

Layout fault against the redrawn core
-------------------------------------

After the redraw the planted layout fault no longer applied: its hunk named the first drawing's Cc placement, and the core configuration's fault check failed with a patch error, not a miss.

*Fix.* The patch was written again against the new script. It still moves Cc1's bottom-plate link from the s2 track to the s1 track, and LVS catches it.

Sinks lengthened under the servo's mirrors
------------------------------------------

A first set of larger followers also took the sinks to L = 1 um and their reference MNsf with them, for the sinks' flicker. In a run of the servo loop bench at ss_cold the servo's corner fell from 12.3 to 3.8 kHz and its range from 31.4 to 15.5 mV, against the 10 kHz and 30 mV rows.

*Cause.* The servo's bias and tail mirror vb_sf with devices at L = 0.5 um. With the reference at L = 1 um, vb_sf moved and the servo's currents no longer followed their sizes.

*Fix.* The sinks and MNsf stay at L = 0.5 um; only the follower device grows.

Followers that raised the IF pins
---------------------------------

Followers of 240 um at L = 0.15 um brought the noise figure at 1 MHz to 15.63 dB at ss, 85 C and 1.62 V, but the servo's range at ff_hot fell from 32.4 to 25.8 mV in a run of the servo loop bench.

*Cause.* At the same current the wider follower needs a smaller gate-source voltage, so the IF pins rose by about 90 mV, and the servo's input pair and level shift sit on that level; its correction ran out on one side.

*Fix.* 160 um at L = 0.3 um, whose longer gate keeps the pins near their old level: the range reads 30.7 mV or more at every corner and the noise figure at 1 MHz 15.72 dB at its worst condition, with the core, loin and sfbuf extracted.

A quad gate too short for contacts at both ends
-----------------------------------------------

Trials of the noise bench put the quad at L = 0.25 um. Drawn, the kit's generator contacts each finger below 0.26 um at one end only, alternating top and bottom, so the quad's two gate nets would each need straps at both ends across the other's pads, and each finger a third of its poly as gate resistance.

*Fix.* L = 0.26 um, the shortest gate that the generator contacts at both ends; the island keeps its wiring with a finger pitch of 0.55 um.

LO input's via stacks under the least metal3 area
--------------------------------------------------

The first drawing of loin failed DRC in both decks (m3.6, met3.6): the metal3 pad of each resistor's via stack up to the top plates' metal4 covered 0.16 um2, below the 0.24 um2 least area.

*Fix.* A 0.6 um square of metal3 under each stack.

Level shift in short fingers
----------------------------

The servo's first drawing split the level shift MPshift into eight fingers of 5 um. In a run of the servo loop bench with the servo extracted, the correction range at ff_hot read 25.96 mV against the 30 mV row, with the integrator resting at 674 mV.

*Cause.* In 5 um fingers MPshift's source-gate voltage was 13 mV lower than the single 40 um device's, which lifted the integrator's rest point toward the top of its swing.

*Fix.* Four fingers of 10 um, which behave like the single device: the range reads 32.45 mV at ff_hot with the integrator at 662 mV.

Shared guard-ring corners in the servo
--------------------------------------

Where the servo's device guard rings coincide, DRC found mcon.2, met1.2 and met1.1 errors at their corners, because rings with metal on all four sides meet with corners that do not line up.

*Fix.* Metal on the rings' sides only.

Via beside the integrating capacitor
------------------------------------

The servo's first drawing failed capm.11: the metal3 of the via up to the integrating capacitor's top-plate bar lay within 1.34 um of the MIM.

*Fix.* The via and the top-plate bar moved up, clear of the MIM.

Start-up slower once the bias was drawn
---------------------------------------

With the bias extracted, the start-up after a 20 ns supply ramp took 0.145 us at tt against 0.118 us on the schematic, and 0.235 against 0.195 us at ss_cold.

*Cause.* The extraction puts 15 fF of wiring on st, which MS2's pull-up of under 1 uA must charge; 15 fF added to the schematic's st alone gives 0.141 us, the same wiring on vn, vp and vr only 0.123 us.

*Fix.* None yet; the row of 2 us holds. Turning MS2 so that its st end faces the st trunk would take about half of that wire away.

A drawing procedure named switch
--------------------------------

The bias script's first version passed DRC with every device cell empty. Only LVS showed it, with no devices in the layout.

*Cause.* A procedure named switch replaced Tcl's own switch command, which the kit's generators use.

*Fix.* The procedure is named switch_device.

srf shorted to vss
------------------

The bias's first drawing shorted srf to vss: the track from MNrf to Rrf ran through the via stack on the left dummy resistor's contact, which is on vss. LVS found it.

*Fix.* The stack moved up the contact and the track down to 18.4 um.

Pin boxes under the metal3 rules
--------------------------------

Pin and label boxes of 0.2 um on metal3 in the bias broke met3.1 and met3.6 in Magic's rules.

*Fix.* Boxes of 0.4 by 0.8 um.

Termination's off load over 150 fF once drawn
---------------------------------------------

The first drawing of rfin took the termination's off-state load to 161.9, 163.4 and 162.3 fF at tt, ss_cold and ff_hot, against the 150 fF row.

*Cause.* The generator's full-length met1 on the switch's twelve interleaved strips put 18.6 fF between term_p and term_n, which each pin sees twice over because the pins swing in opposite phase; the extraction also adds about 10 fF a node, mostly at the resistors' heads, against the 5 fF estimate.

*Fix.* The switch's strips in li alone, tapped by three met2 tracks a side: term_p to term_n is 9.25 fF and the off load 143 to 144.5 fF. The li adds about 1.5 ohm to the switch's on-resistance by hand; a capacitance-only extraction cannot show it.

Match bench without its termination
-----------------------------------

With rfin extracted flat, the match bench's own termination instance failed in ngspice with "unknown subckt".

*Fix.* The termination is drawn as a cell of its own inside rfin's layout and listed as a cell in every configuration that loads it, so the off-load row simulates the drawn termination.

Noise bench refused with rfin extracted
---------------------------------------

The noise bench stopped with "no noise generator matches r.xrfin.xtermination" once rfin was extracted, because the extraction renumbers rfin's instances.

*Fix.* The bench counts rfin's resistor bodies that make noise, at least 14 (twelve termination units and the two bias resistors); the dummies make none.

Every run four times slower with the blocks drawn
-------------------------------------------------

The first sign-off run with every block drawn had not ended its rows after 40 minutes: a conversion run took 226 s on average against about 90 s, the function run 600 s, a noise run 104 s against 28 s.

*Cause.* Magic extracts each finger as a device of its own. The drawn bias, servo, followers and rfin took the whole mixer from about 220 transistors to about 500, and ngspice evaluates every one at every step.

*Fix.* `make extracted` merges the fingers of each device into one multi-finger device, with its width and its junctions summed, as the schematic draws it, and signoff's extracted key points every cell of the whole mixer at the merged netlist. The wiring capacitance is the extraction's, unchanged. A conversion run at tt took 30 s against 187 s and read 14.548 against 14.568 dB.

Fingers merged both ways round
------------------------------

The first merged netlist put every finger of a device in one orientation. The first sign-off run on it failed termination_off_load at ff_hot with 0 V of pin DC: 172.2 fF on one pin and 108.5 fF on the other, where the extraction finger by finger gave 143.3 and 137.7 fF.

*Cause.* With match low the switch sits at zero drain-source voltage, where the models give the channel's charge to whichever end is the source. The switch's fingers alternate in the drawing, so finger by finger that charge splits between the pins; merged one way round it all went to one.

*Fix.* Fingers merge only with the same drain and the same source, so a device drawn both ways round becomes two; the off load reads 143.3 fF again.
