Design review findings
======================

The plan of Arnquad was reviewed by reading and hand calculation before any design work, and a second
set of cases was raised later against the plan and the specification. The table holds every finding
that held for the plan, with the case that shows it, its severity, the fix, and the test or run that
covers it. A run named here is a bench of ``signoff/arnquad.toml``; where the covering part is not
built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 6 24 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Miller capacitors do not compensate the common-mode loop
     - The resistive sense has a feedback factor of 1. A CMFB as strong as the input pair crosses near
       200 to 300 MHz, past the output and sense poles, with 36 degrees or less.
     - high
     - CMFB transconductance into the sinks near 0.15 of the input pair's, so the loop crosses at 30 to
       45 MHz. Small capacitors across the sense resistors cancel the sense-node pole.
     - ``stability`` prints each loop's margin and crossing for both amplifiers, the worst as
       ``pm_deg`` (locked phase_margin row, every corner at -40 and 85 C)
   * - 2
     - Common-mode lock-up after power-up
     - With the outputs at VDD the PMOS input pair is cut off, and a CMFB that controls part of the sink
       cannot pull the outputs down.
     - high
     - The degenerated error pair moves the whole sink current.
     - ``startup`` second run with every output started at VDD; ``settle_us`` is the later of the two
       runs (locked power_up row)
   * - 3
     - IF bandwidth budget left out the finite loop gain
     - With a loop gain near 7 at 4 MHz the closed-loop pole sits near 25 to 28 MHz, so the -3 dB
       point at ss and 85 C falls to 7.9 to 8.8 MHz.
     - high
     - CF 4.0 pF (RF CF pole at 20 MHz), budget from ZF T / (1 + T), 2 MHz tone as the reference.
     - ``conversion`` prints ``bw_mhz`` (locked if_bandwidth row, every corner at -40 and 85 C)
   * - 4
     - No tail headroom for a regular PMOS input pair at ss, 1.62 V, -40 C
     - The tail drops into triode, the 10 mV ripple moves the tail current by 10%, and supply rejection
       falls to about 24 dB.
     - high
     - pfet_01v8_lvt pair with L of at least 0.35 um, VCM 0.45 V, and 0.1 V above Vdsat for every tail
       and sink at the slow cold corner.
     - ``stability`` prints ``tail_margin_mv``; ``psrr`` with mismatch at every corner (locked
       supply_rejection row)
   * - 5
     - LO drivers too weak at the slow cold corner
     - A 12/0.15 pull-up into 270 fF takes about 300 ps to reach the switch threshold, longer than a
       quarter period at 930 MHz, and the duty cycle at 433.92 MHz falls to about 14%.
     - high
     - Last stage 20/0.15 n and 42/0.15 p, fan-out near 4, 0.9 mA a phase in the current budget.
     - ``conversion`` with the LO at 300 and 930 MHz at every corner (project rows
       conversion_gain_300 and conversion_gain_930); the model's LO analysis prints each phase's
       on-time (``model`` bench)
   * - 6
     - The reference's image-rejection relation drops terms
     - Equation 4 of the double-quadrature reference multiplies gain and phase errors separately. With
       1 degree of RF error and 2 degrees of LO error it gives 70.3 dB against an exact 76.3 dB.
     - high
     - IRR = 4 / abs(eRF eLO / 2 + eMIX)^2 with complex errors.
     - The model's unit tests (``tests/test_model.py``) hold both synthetic cases within 0.1 dB
   * - 7
     - Model agreement without mismatch compares two numerical floors
     - Without mismatch the circuit sits near 80 to 93 dB, beyond what a transient resolves, so the
       difference of two floors would pass or fail by chance.
     - high
     - Agreement is judged on fixed-seed mismatch samples; each rejection prints its floor and is used
       only 10 dB above it; irr_typical is a lower bound set by the floor.
     - ``irr`` prints ``irr_floor_db`` beside ``irr_db``; ``model`` prints ``irr_delta_db`` with the
       floors of both sides on two samples at every corner (locked model_agreement row)
   * - 8
     - A .noise run with the switches held misses the translated noise
     - With the switches held the amplifier sees a noise gain of 1.8 at 4 MHz against about 12 in
       operation.
     - medium
     - Two .noise runs, the RF side at the RF and each amplifier at 4 MHz fed from a kit resistor equal
       to the translated path, combined and labelled an estimate.
     - ``noise`` prints ``nf_dsb_db`` and ``noise_gain`` (stretch noise_figure row)
   * - 9
     - Supply rejection read on one channel hides a bad one
     - A mismatch sample with 0.83 mV of 1 MHz ripple on Q and almost none on I, at a gain of 4.7,
       has 35 dB of input-referred rejection. Read on I alone, or by projecting I + jQ, it shows 41 dB
       or more and passes the 40 dB limit.
     - high
     - Each channel's real 1 MHz amplitude is referred to the input by that channel's own gain, and the
       worse of I and Q is reported.
     - ``psrr`` prints ``psrr_i_db``, ``psrr_q_db`` and the worse as ``psrr_db``; the extractor's tests
       hold this exact case in both orders
   * - 10
     - A static .ac of the transimpedance hides the largest image-rejection error
     - With the LO held, each amplifier sees the 5 pF coupling capacitor beside Csh, a feedback factor
       near 0.58 instead of 0.09 in operation, so the I/Q loop-gain mismatch at 4 MHz shrinks from
       0.5% to about 0.08% and the model reads about 4.5 dB optimistic.
     - high
     - The model's transimpedance analysis loads each amplifier input with the mixer's translated
       source impedance at that corner.
     - ``model``: eMIX comes from two short transients with the LO running and an ideal four-phase
       set at the follower gates, one for each sequence (locked model_agreement row)
   * - 11
     - The CI budget does not close
     - At 193 CPU minutes in 26 minutes of wall time, 30 minutes leaves about 29 CPU minutes for the
       model bench, the block analyses, the extracted core and the planted faults. A fault aimed at
       the image-rejection row with mismatch alone would rerun 30 transients.
     - high
     - Every fault aims at a short row without samples (the three planted faults at the filter's own
       row and the phase margin); the drawn cells' configurations run in under a minute each; the
       switch core is simulated with its extracted fingers merged; a shorter settling time was tried
       and refused because the floor of the projection rose by 15 dB (design note on the
       image-rejection floor). The budget still does not close: the mismatch samples that the
       specification sets hold CI near 50 minutes on eight cores.
     - The README's table of CPU minutes per bench: 334 CPU minutes and 46.8 minutes of wall time
       on eight cores for the run at commit 538ac3b, of which the irr and psrr samples take 246.
   * - 12
     - The planted faults as first described are not caught
     - Capacitance-only extraction has no wire resistance, so a long wire moves no on-resistance. A
       filter capacitor 20% off moves the whole-circuit image rejection by 0.4 dB at most, and a
       patch to a drawn schematic alone fails LVS instead of moving a figure.
     - medium
     - The layout fault routes one filter output long (about 23 fF more on R0 alone), which leaves LVS
       clean and is caught by the filter's own wrong-sequence row (40 dB). The fault that moves a
       figure of the model gives one filter resistor the length of the next stage's in both the
       schematic and the layout script.
     - ``signoff/ppf.toml``: the fault ``long_output`` takes ``ppf_rejection`` from 46.7 to 38.6 dB at
       tt and 39.2 dB at ss_cold; the fault ``stage_resistor`` takes it to 30.8, 30.7 and 33.0 dB
       at tt, ss_cold and ff_hot (design note "Planted circuit faults")
   * - 13
     - The drawn cells lose the wiring between cells
     - LVS forces the wire-load capacitors out of the two drawn schematics, and extraction keeps only
       each cell's own wiring. The 30 fF of route on each LO phase net would appear nowhere, and the
       slow cold gate rise would improve by deletion alone.
     - medium
     - The estimates of the wiring between cells sit in ``arnquad_wiring`` in the top cell, equal for
       each phase (10 fF on each filter output, 20 fF on each follower-to-switch net, 30 fF on each LO
       phase, 20 fF on each amplifier input). Each drawn cell's extracted wiring is recorded against
       the estimate it replaced.
     - ``lo_drive`` at ss_cold reads a gate rise of 110.7 ps on the extracted core against 103.3 ps on
       the schematic; the drawn cells' design notes hold the extracted ``wiring_fF``
   * - 14
     - The agreement row cannot skip a sample, and 10 dB above the floor is too close for a 4 dB
       window
     - A residue r dB below the image leak moves the leak by 20 log(1 +/- 10^(-r/20)), -3.3 to
       +2.4 dB at 10 dB, which leaves 0.7 dB for the model. The locked row takes every sample, so a
       sample left out as too near its floor fails.
     - high
     - The model bench's own whole-circuit run keeps every sample at least 20 dB above its floor,
       checked at ss_cold before any tightening, and every sample prints its delta with the complex
       errors of both sides.
     - ``model`` at every corner: the whole-circuit runs sit 27 dB or more above their floors at
       ss_cold without a change to the time step or reltol, and the block transients 24 dB or more
       (design note "RF error of the model taken at the filter outputs")

Review of the first whole run
-----------------------------

The first whole run of the transistor schematics was reviewed before the core was drawn. Its findings and
the runs that now cover them:

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 6 24 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The locked mismatch rows ran their samples at the typical corner alone
     - A row with samples and no corners runs at tt, so image rejection and supply rejection with
       mismatch never reached ss_cold or ff_hot in the lock itself.
     - high
     - The lock's ``irr_mismatch``, ``supply_rejection`` and ``model_agreement`` rows name all three
       corners; the project's own rows for the extreme corners are gone.
     - ``irr`` and ``psrr`` with mismatch at tt, ss_cold and ff_hot (locked rows)
   * - 16
     - The amplifiers' offset sets the supply rejection
     - With mismatch the differential output sat up to 49 mV from zero, and the sample with the
       largest offset gave 41.2 dB of supply rejection at ss_cold against 40 dB. The switched
       coupling capacitors give the OTA's offset a noise gain near 10.
     - high
     - The folding sinks, which set most of the offset, are 80/1 over 250 ohm and the input pair
       400/1; the CMFB replica follows. The output offset's sigma fell from 25 to 12.5 mV and the
       worst supply rejection of the five samples at ss_cold rose to 48.3 dB (design note "Amplifier output offset and
       supply rejection").
     - ``psrr`` (locked supply_rejection row); ``irr`` prints ``offset_mv`` (project row
       output_offset, at most 40 mV over the ten samples at every corner)
   * - 17
     - The amplifier's noise is four times its input pair's
     - The noise bench read 34 to 36 dB, with 12 nV/rtHz at the amplifier input at 4 MHz. The
       folding sinks gave 83% of it, three quarters flicker.
     - medium
     - Larger, degenerated sinks. Three recorded attempts reached 29.5, 27.6 and 31.3 dB at tt, ss_cold
       and ff_hot; the filter and followers alone give about 22 dB, so the stretch row stays open
       (design note "Amplifier noise at 4 MHz"). The first stage was later rebuilt without folding
       sinks (row 25 below).
     - ``noise`` at every corner (stretch noise_figure row, listed in ``signoff/pending``)
   * - 18
     - The LO gate misses the plan's 80 ps rise at the slow cold corner
     - The switch gate passes 1.25 V 103 ps after the LO edge at ss, 1.62 V, -40 C on the schematic
       and 111 ps with the switch core extracted.
     - medium
     - The rule is replaced by the band end itself: the irr bench at 930 MHz at ss_cold with ten
       mismatch samples keeps 42.8 dB and 13.0 dB of gain at its worst (design note "LO gate rise at
       the slow cold corner").
     - ``lo_drive`` (project row lo_phase_gap); ``conversion`` at 930 MHz (project row
       conversion_gain_930)
   * - 19
     - The image tone converts 0.8 dB below the wanted tone
     - At tt without mismatch the I output reads 21.66 mV for the image against 23.79 mV for the
       wanted tone.
     - low
     - Explained, not changed: the mixer turns the coupling capacitor's reactance into an I/Q
       coupling that the two sequences see with opposite sign. A tenfold coupling capacitor takes the
       difference to 0.08 dB (design note "Wanted and image tones convert with different gain").
     - ``model``: the wanted and image transients of eMIX each see their own sequence's translated
       source impedance, and the model meets the transistors within 0.3 dB on every sample

Review of the signed-off design
-------------------------------

With the whole specification signed off, the design was reviewed a third time as it stands, from its
netlists, layouts, benches, measurement code and run folders. The findings of that round that the
measurement and CI work covers, each with the third round's own number in the Finding column:

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 6 24 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The floor rule is enforced by no row (third round, finding 14)
     - A rejection counts only 10 dB below the floor of its own projection, but the irr extractor
       printed the floor and passed whatever it was. A settling time of 0.1 us once brought the floor
       within 2 dB of the figure, and that run would have passed.
     - high
     - The irr bench prints ``floor_margin_db``. Project rows ``irr_floor_margin`` (the ten samples at
       every corner) and ``irr_floor_margin_typical`` (tt) hold it at 10 dB or more on the runs of the
       locked irr rows, and ``model_floor_margin`` holds the model bench's two floors 20 dB away on the
       samples of model_agreement (design note "Floor and model rows").
     - ``irr`` and ``model`` at every corner. In the CI run at commit 16b4da9 the irr runs sat at least
       27.4 dB below their floors (ss_cold, sample 2) and 28.4 dB at tt, and the model bench's samples
       24.2 dB (ff_hot, sample 2)
   * - 21
     - The fault meant to move the model fails no model figure (third round, finding 15)
     - The filter resistor fault was caught only by the filter's own row. It raised the model's RF
       error but moved both sides of model_agreement together, and irr_mismatch kept its margin.
     - high
     - The model bench prints ``erf_abs``, and a project row holds it at 0.02 or less at every corner
       from the block analyses alone. A second fault entry in ``signoff/arnquad.toml`` applies the same
       patch and fails that row: 0.0239, 0.0281 and 0.0234 at tt, ss_cold and ff_hot, against 0.0037
       to 0.0054 without it.
     - ``model`` with ``whole = 0`` (project row erf_abs); the faults group of ``signoff/arnquad.toml``
   * - 22
     - The model's agreement mostly compares one transient with a near copy (third round, finding 16)
     - With mismatch the product term eRF eLO / 2 is a few percent of the leak (median 1.5 to 2.1% a
       corner over the 600 committed draws, 1.2 to 6.5% on the six samples of the CI run), so
       model_agreement mostly compares eMIX, a short transient of the followers, switches, drivers and
       amplifiers, with the whole circuit.
     - medium
     - Said plainly: the model bench prints ``product_share_pct`` and ``direct_share_pct`` beside the
       figure, and ``make model``'s summary gives both a corner. Over the 600 committed draws the
       product term's median share is 1.5 to 2.1%. Splitting eMIX into independent switch, amplifier
       and coupling analyses is not done.
     - ``model`` printout; README and datasheet
   * - 23
     - CI would not land on a two-core machine (third round, finding 17)
     - 334 CPU minutes, 96% in whole-circuit transients of 78,943 time points each, is about 170
       minutes on two cores against CI's limit of 120.
     - high
     - KLU and a relative tolerance of 1e-3 in the irr, psrr and conversion transients, and a 40 ps
       step ceiling on psrr and conversion. Each was measured alone against the committed figures at
       tt and at the worst mismatch samples, and none moved a figure by more than 0.44 dB (design note
       "Cheaper whole-circuit transients").
     - The README's CPU table: the CI run at commit 16b4da9 took 122 CPU minutes in its benches and
       18.3 minutes of wall time on eight cores, with every figure within the measured tolerances of
       the run at 538ac3b. Part of the fall comes from a faster machine: the unchanged block analyses
       of the model took 57 to 68 s a sample against 101 to 117 s there, so a machine as slow as that
       one would need near 210 CPU minutes, about 105 minutes on two cores
   * - 24
     - The LO phase gap is read at a fixed threshold (third round, finding 19)
     - The gap was read where the gates cross 1.25 V, whatever the corner's VCM and threshold. The
       review put the turn-on at tt near 1.18 V; a replica switch at the channel's bias gives 1.236 V,
       and carries only 3.2 uA at 1.18 V.
     - low
     - The lo_drive bench takes VCM plus the threshold of a replica switch from each corner's own
       operating point: 1.236, 1.259 and 1.223 V at tt, ss_cold and ff_hot. The gap moved by under
       1 ps, to 25.9 ps at ff_hot at its least (design note "LO phase gap at each corner's switch
       threshold").
     - ``lo_drive`` (project row lo_phase_gap)

The same round's findings on the down-converter's noise, covered by the new amplifier first stage,
the followers' degenerated sinks and the project's noise budget:

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 6 24 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The down-converter's noise is set by its amplifiers' first stage (third round, finding 18)
     - The estimate read 29.5 dB at tt (about 38 nV/rtHz at the input). The amplifiers gave 84% of it
       at a noise gain near 12, and inside them the folding sinks and their resistors gave half, so an
       LNA with 26 dB of gain would still leave a 13 dB receiver.
     - high
     - A first stage without folding current: a 2800/1 low-Vt PMOS pair on NMOS loads over 600 ohm,
       whose gates the common-mode loop drives through a quarter-load replica. Each follower sink sits
       over 150 ohm, and VCM has 40 pF of decoupling. The amplifier's input noise is 1.96 nV/rtHz at
       4 MHz at tt (6.41 before) and the estimate 22.9, 21.7 and 24.2 dB at tt, ss_cold and ff_hot,
       23.1 dB at tt with a 1 MHz IF (design notes "Amplifier noise at 4 MHz" and "RF-side noise").
     - ``noise`` at every corner, project rows noise_budget_typical (24 dB at tt) and noise_budget
       (25 dB at every corner), 22.9 dB at tt and 24.2 dB at ff_hot in the CI run at commit ead8413;
       the same bench with ``--at fif=1e6`` by hand
   * - 26
     - The proposed first stage latches with its outputs at VDD (third round, finding 21)
     - With every output at VDD the inputs follow through the feedback resistors, the low-Vt pair
       turns off, the NMOS loads pull the first-stage outputs down, and the second stage stays off.
     - high
     - A 50/1 PMOS source from VBP on each first-stage output, a twentieth of the load current and
       about twice what the loads keep with the outputs at VDD. The first netlist of the stage still
       latched at every corner, through the common-mode replica's diode, and was fixed before any other
       bench ran (design note "Amplifier latched with its outputs at VDD").
     - ``startup`` second run with every output started at VDD (locked power_up row); the bench now
       times every output against VCM's final value, because VCM settles behind its decoupling. In the
       CI run at commit ead8413 the outputs settled from VDD within 0.7 us and the whole power-up took
       7.01 us at its worst (ss_cold, 85 C), set by VCM
   * - 27
     - An amplifier noise of 2.5 nV/rtHz does not give 23 dB (third round, finding 22)
     - Scaling the amplifiers' share gave 24.0 dB at tt and 24.9 dB at ff_hot. The pair's gm rises
       about 2.5 times, so unchanged Miller capacitors would move the crossing from 50 to 125 MHz.
     - high
     - Target of 2.0 nV/rtHz, met at 1.96. The pair's gm rose 4.2 times (9.6 mS), and the Miller
       capacitors grew from 0.85 to 2.9 pF with 680 ohm nulling resistors. The differential loop
       crosses at 43 to 49 MHz at 85 C and 77 to 82 MHz at -40 C, with 68.2 degrees of margin at its
       worst (ff_hot, 85 C).
     - ``noise`` and ``stability`` at every corner (project noise rows, locked phase_margin row,
       68.2 degrees at its worst in the CI run at commit ead8413)

The fourth round reviewed the design after the noise work by rerunning CI on a clean clone and reading
the run folders, then the plan for the LNA by reading and hand calculation. Its findings on the
signed-off design and on the LNA are covered as follows:

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 6 24 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Operating points at -40 C come only from the transient fallback (fourth round, finding 28)
     - 21 of the CI's runs (stability at tt and ss_cold at -40 C, nine irr and five psrr samples at
       ss_cold, noise at ss_cold, four conversion runs) reached their operating point only after gmin
       and source stepping failed, and so did the model bench's decks at ss_cold.
     - medium
     - A 1/4 low-Vt keeper from VBP beside each lift, with the lifts at 42/1 to centre the outputs
       on VCM. Below about 1.1 V at ss_cold every regular PMOS source is off, and the first stage had
       a branch with its outputs at VDD that ends below the supply, which gmin and source stepping
       followed and lost. The keeper holds X up on the way, so that branch never forms. The model's
       switch deck, at its tolerance of 1e-6, runs with a junction gmin of 1e-9 S (design note
       "Operating point found only by the transient fallback at -40 C").
     - Every run of CI rendered with a lone ``op`` in place of each transient, 26 of 77 falling back
       before and none after; no run folder of the CI run at commit 040c4f2 says "Transient op
       started". ``startup`` both runs at every corner at -40 and 85 C, none stuck, 6.35 us
       at worst
   * - 29
     - CI fails on a machine without matplotlib (fourth round, finding 27)
     - ``.ci/run`` installed pytest and NumPy only, and ``test_summary_writes_the_page`` imports
       matplotlib for the linearity plot. On a machine without it, 92 tests passed and 1 failed, and
       ``make test`` exited 2 before any configuration was signed off.
     - high
     - ``.ci/run`` installs matplotlib beside pytest and NumPy, every package that a test, bench or
       generator imports.
     - ``.ci/run`` on a clean clone of commit 040c4f2 in a fresh virtual environment with an empty
       HOME, on a machine whose own Python has no matplotlib: 97 tests passed, and every configuration
       was judged
   * - 30
     - LNA load resistors that carry the DC leave no headroom (third round, finding 23)
     - At 1.62 V a gain of about 16 a side drops about 1.07 V across each load, so the drains sit
       near 0.6 V, below what a follower and its sink need; an uncascoded common-source stage puts
       1.7 to 3.3 pF on the input; a gain step moves both drains by 0.9 V.
     - high
     - PMOS sources carry most of each stage's current under a common-mode loop for each drain,
       which holds it at 0.6 VDD (0.97 V at 1.62 V); the common-source stage is cascoded, and so is
       the common-gate stage for the match; the input coupling capacitor is 37 pF.
     - ``lna_ac`` at every corner in both modes (project row lna_s11, -10.6 dB at its worst,
       ff_hot in high gain); ``lna_step`` (lna_step_dc, under 0.1 mV at every corner)
   * - 31
     - The LNA's rows can each pass while the receiver row fails (third round, finding 24)
     - An LNA at its limits (3.5 dB, 24 dB loaded) with a 23 dB down-converter gives 8.4 dB against
       7.5 dB, and the IF filter's input resistors add about 0.8 dB that no row counts.
     - medium
     - The LNA's gain row is set by the receiver's need at its weakest corner (25.4 dB), and the
       bench prints the need at each corner beside the gain (stretch row lna_gain_receiver); the
       receiver row judges the chain itself. The IF filter's noise joins the receiver's estimate
       when the filter is built.
     - ``receiver_noise`` at every corner (project row receiver_nf, 7.5 dB): 5.68, 4.63 and 7.16 dB
       at tt, ss_cold and ff_hot; ``lna_ac`` (lna_gain_receiver, 1.2 dB short at ff_hot, in
       ``signoff/pending``)
   * - 32
     - A signal at three times the LO reaches the wanted IF with 34 dB of rejection (third round,
       finding 26)
     - With the LO at 300 MHz, a tone at 904 MHz appears at +4 MHz 34.1 dB below the wanted tone on
       the down-converter alone.
     - medium
     - Measured on the receiver against a goal of 60 dB. The LNA's band shape lifts it to
       39.1 dB. A fixed low-band response would cost the high band, where 904 MHz is wanted, so the
       rest needs a switched low-band response or a mixer that rejects the third harmonic (design
       note "Third-harmonic response of the receiver").
     - ``receiver_h3`` at tt by ``make harmonic``, outside CI for its two CPU minutes (the goal is in
       ``signoff/pending``)
   * - 33
     - The LNA's gain leaves out the followers and most of the drain capacitance (fourth round,
       finding 29)
     - With the body at VSS the followers give about -2 dB, and the common-gate node carries about
       300 fF, so the gain at 930 MHz is bounded near 27 dB before the follower and the receiver reads
       10 to 11 dB there.
     - high
     - Followers in deep n-well with the body on the source; the gain is budgeted and judged at the
       followers' outputs into the down-converter's input (the extracted filter with a follower's
       gate on each output), at 433.92 MHz, and printed at 300 and 930 MHz.
     - ``lna_ac`` at every corner (project row lna_gain, 25.4 dB): 27.9, 28.7 and 26.7 dB at tt,
       ss_cold and ff_hot, 22.2 dB at 930 MHz at tt; ``receiver_noise`` prints the receiver at 915 MHz
       (8.7 dB at tt, 11.1 dB at ff_hot, judged by no row)
   * - 34
     - The followers cut off before a high-gain IIP3 of -10 dBm (fourth round, finding 30)
     - Into the filter's input at -20 dBm and 28 dB of gain each follower must deliver 2.2 to 2.9 mA
       peak against about 1.2 mA of bias.
     - high
     - The intercept row is judged in low gain, where strong signals are met, and printed in high
       gain with each follower's least current.
     - ``lna_iip3`` (project row lna_iip3, -10 dBm in low gain at tt): -3.9 dBm
   * - 35
     - The gain step moves the drains by 0.4 to 0.8 V (fourth round, finding 31)
     - The load resistors carry most of the common-gate stage's current, so lowering them for low
       gain would need several milliamps more, the sources would cut off, and the drains would rise.
     - high
     - Each low-gain shunt resistor connects through a series MIM capacitor and an NMOS switch to
       VSS, so the drains' DC does not move with the mode.
     - ``lna_step`` at every corner (project rows lna_step, 18.1 to 18.5 dB, and lna_step_dc, under
       0.1 mV). The transient of high to low to high gain with the LO running was not run
   * - 36
     - The LNA's balance rule ignores the cascode node (fourth round, finding 33)
     - The cascoded common-source path has one more node, whose pole costs 3.3 to 6.5 degrees at
       930 MHz against a 3 degree row.
     - medium
     - The paths are balanced with the cascode node counted: a MIM capacitor on the common-source
       cascode node and a small one on its drain trim the phase, and the load ratio is set by the
       measured balance (design note "LNA output balance over the corners").
     - ``lna_ac`` at every corner in both modes (project rows lna_balance, -0.46 dB at its worst,
       and lna_balance_phase, 2.94 degrees at its worst, both at ss_cold)
   * - 37
     - Power-up figures named no settling band
     - The band decides the row, and only the startup deck named it.
     - low
     - The power-up rows and the bench line name the 20 mV band and the start of timing.
     - README, datasheet generator
