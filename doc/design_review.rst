Design review of guepard-drive
==============================

R1 to R11 are the findings of the design review of the plan ("guepard-drive: design review
of the plan", one round, before any circuit), which worked concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's sequences, the
CPU time of the longest run). S1 and S2 came from a second reading of the plan against the
specification; S1 was shown on the step bench with the limiter cut (``runs/step-limiter-cut.md``),
S2 concerns the trim logic. C1 to C6 are the revision of the plan after the first
circuit ran at every corner, and V1 to V4 the findings of its reading by a reviewer who
had no part in it ("guepard-drive: design review of the plan", revision after the first
circuit). E1 to E9 are the findings of the review of the signed release (circuits and
benches, layout and extraction, model, logic and flow, documents and set-up), and W1 to W5
those of the reading of the plan for independent limits and the thermal shutdown
("guepard-drive: architecture and budgets", section 9) by a reviewer who had no part in it.
X1 to X5 are the findings of a reading, by a reviewer
who had no part in it, of the change that switches the DAC's PMOS charge compensation
between psc and VDD (``doc/notes/dac-idle-half-collapse.md``), with runs on the extracted
core. T1 to T5 are the findings of a reading of the thermal shutdown gd_tsd in the top, by
a reviewer who had no part in it, with held-out runs on the extracted block and core (60
mismatch seeds at each corner, start-up ramps of 10 us and 1 ms at both temperature ends,
supply steps of 0.6 V in 1 ns, the skewed process corners).
Each row gives the failing case in the project's terms, its severity, the fix (or the
reason for none) and what covers it in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R1
     - Light overload (10 Ohm, or 1.05 x the limit, 1 nF, typical): a comparator diode that
       carries only the loop's excess has a pole below the limit loop's crossover; the
       loop relaxes by a few percent.
     - serious
     - ``gd_cmp``: the comparison diode carries the DAC's 2 uA floor plus the excess, the
       floor is cancelled after the gain, the one-way diode sits on the gain side with its
       node clamped near conduction; G = 10 at DC and 3 above about 0.4 MHz (a 320 kOhm,
       4 pF lag on 7 of 10 parts, C3).
     - ``step`` bench cases b and e (1.05 x the limit), rows ``overload_settle`` and
       ``limit_loop_stability``; ``lloop`` bench, project row ``limit_loop_pm``
   * - R2
     - A Miller nulling resistor of 1 kOhm flattens the limit loop's gain at high
       frequency above 1.
     - serious
     - ``gd_miller`` has no series resistor (0 Ohm against the 150 Ohm ceiling); the
       amplifier's margin comes from GBW and gm_out.
     - ``lloop`` bench, row ``limit_loop_pm``; ``pm`` bench, row ``phase_margin``
   * - R3
     - A one-finger sink replica of 0.56 um^2 mismatches by about 2.5 %; with the shared
       trim the sink row fails at about 12 % over 12 seeds.
     - serious
     - Replicas of one finger of the slices' unit: PMOS 4u x 0.5u, NMOS 2.5u x 0.9u; slices
       800 um (L 0.5u) and 500 um (L 0.9u) in all.
     - ``trim`` bench, rows ``limit_source_mismatch`` and ``limit_sink_mismatch``
       (12 fixed seeds at -40 and 125 C)
   * - R4
     - A SAR that keeps a bit on FLAG = 1 returns the floor code; a stuck flag ends at
       code 0 or 31 with no error.
     - moderate
     - Flag threshold at the loop's steady pull less G x half a trim step (7 uA in
       ``gd_cmp``, corrected by C6); trim step 1 % (-16 to +15 %); the trim bench flags
       code 0, 31 or a flag that never changed.
     - ``trim`` bench (``fail``, ``code``); ``tests/test_meas.py`` (SAR, stuck flags);
       ``logic`` bench (stuck flags high and low raise TRIM_FAIL), row ``logic_bench``
   * - R5
     - VDD up with VDDD absent and the output shorted: the shifters power up in any state
       and the output delivers about 100 mA.
     - serious
     - ``gd_por`` holds LIM at 0 (5 mA), TRIM at 16 and TEST at 0 through the shifters'
       force inputs until VDDD is valid; shifters sized at 3.6 V, 1.08 V, slow, -40 C.
     - ``startup`` bench, case 2 (``ishort_noddd_ma``); ``blk_shift`` and ``blk_por``
       benches; crossing run in ``runs/crossings.md``
   * - R6
     - At fast_hot and 1 nF a GBW of 1.5 MHz leaves 41 to 43 degrees.
     - serious
     - GBW 0.40 to 0.44 MHz (pm bench, typical, CI run of ``runs/cpu.md``, schematic):
       gm1 about 37 uS after degeneration, Cc 2 x 7 pF.
     - ``pm`` bench, row ``phase_margin`` at every corner
   * - R7
     - The source replica at the class-AB minimum while the sink limits: the cascode's
       pole drops and the cascode can cut off at the far rail.
     - moderate
     - 1 uA standing bias in each cascode, cancelled at its output; two-stage boosters
       whose output reaches both rails; the sense bench visits the opposite-limit point
       and both ends of the sense range.
     - ``sense`` bench, rows ``sense_stability_source`` and ``sense_stability_sink``
   * - R8
     - Follower at 1.75 V at 3.0 V, slow, -40 C: series degeneration from a common tail
       leaves 50 mV.
     - moderate
     - Degeneration between split tails (no DC drop); n-well of the pair on the centre
       of the degeneration.
     - ``function`` and ``trim`` benches at slow_cold
   * - R9
     - hv devices are rated for 3.3 V only at L >= 0.6 um (NMOS) and 0.5 um (PMOS).
     - serious
     - Every hv device in ``cells/`` is at or above its rated length.
     - ``tests/test_cells.py`` (rated lengths of every cell)
   * - R10
     - LIM 3 -> 4 during an overload: shifter skew passes through 000 and drops the
       output out.
     - moderate
     - The codes reach the shifters from registers updated on one edge.
     - ``step`` bench prints ``lim34_dip_ma``; ``gd_trim_ctrl`` registers every code, and
       the ``logic`` bench fails on any output change between clock edges
   * - R11
     - One instance for every matched unit makes CI too slow; a replica fault inside
       the trim range is caught by no row.
     - serious
     - Kit m/ng inside devices, separate instances only where groups must match; the
       planted replica fault is two units instead of one (-50 %).
     - ``runs/cpu.md`` (CPU time of a trim run and of CI); faults ``replica_two_units``
       (caught by ``limit_source``) and ``replica_two_units_model`` (caught by the model's
       untrimmed limit, row ``model_untrimmed_source``)
   * - S1
     - The overload steps to 10 Ohm and to 1.05 x the limit draw only 25 and 21 mA, and
       settle against their own final value: a limiter that never acts, or acts in 8 us,
       passes.
     - serious
     - Steps to 1 Ohm, source and sink, at both loads, settled against the DC limit found
       at the same corner and code (20 % band); the earlier cases kept.
     - ``step`` bench cases c and f, project row ``overload_settle_short`` (100 pF and
       1 nF; the worst of all cases is ``settle_us``, row ``overload_settle``); the trim
       rows hold the DC limit; ``runs/step-limiter-cut.md``
   * - S2
     - LIM_PIN registered with no timing to CLK: a skewed change 011 -> 100 captured as
       000 or 111 holds a wrong limit for a whole clock period.
     - moderate
     - ``gd_trim_ctrl`` shall synchronise LIM_PIN and update LIM only when two successive
       samples of all three bits agree; its bench shall change the pins with skew around
       the clock edge.
     - ``logic`` bench: nine skewed LIM_PIN changes and a one-sample glitch, and a skewed
       TRIM_PIN change (the same rule was found needed there and applied), row
       ``logic_bench``
   * - C1
     - Sink sense at OUT = VDD - 1.0 V, 20 mA: the NMOS cascode runs out of gate drive and
       Vds under the comparison node, and the sense loop has no crossing.
     - serious
     - Sink range 0.2 V to VDD/2 + 0.3 V; ``gd_sense_snk`` cascode 320 um, booster pair
       10 um, mirror 8 um, second stage 12 um (``doc/notes/sink-sense-range-top.md``).
     - ``sense`` bench at the new range ends (20 and 40 mA), row
       ``sense_stability_sink``; ``core.toml`` rows ``sense_snk_ratio``,
       ``sense_snk_ratio_ends_lo`` and ``_hi`` on the extracted cell
   * - C2
     - A short of OUT to VDD while sinking, or to VSS while sourcing, was never simulated.
     - moderate
     - The trim bench measures both after trim, at 1 Ohm to the far rail; both read high
       (+1.5 to +6.5 %), with no fold-back.
     - ``runs/short-to-rail.md``; project rows ``short_to_rail_source`` and
       ``short_to_rail_sink``
   * - C3
     - The limit-loop margin broken at the pull read -49 to -28 degrees while every
       transient was damped.
     - moderate
     - Broken at the comparator's sense input by current injection, it read 27.7 to 60
       degrees; the comparator's lag was moved under the crossings (G = 3 direct and 7
       lagged, 320 kOhm and 4 pF), four attempts in ``doc/notes/limit-loop-margin.md``.
     - ``lloop`` bench, project row ``limit_loop_pm`` (24 cases a corner);
       ``runs/lloop-crosscheck.md``
   * - C4
     - The drawn core had no configuration or rows of its own.
     - moderate
     - ``signoff/core.toml`` (kind analog, the locked ``core.limits.toml``): DRC, LVS and
       pex of the four drawn cells, one row or more a block from its block bench on the
       merged extracted netlist; ``make layout`` builds it.
     - ``core.toml`` rows ``sense_src_ratio``, ``sense_snk_ratio``, ``dac_match``,
       ``cmp_trip`` and the range-end rows; the ``replica_gate_vdd`` fault (LVS)
   * - C5
     - ``sense`` and ``lloop`` took 97 and 116 s a run, several copies of the IP in one
       deck, operating points by gmin stepping.
     - moderate
     - One copy of the IP a deck; ``sense`` runs its points one after another (its
       locked rows take no ``at``), ``lloop`` one case a run by ``at``; .nodeset tables
       written from record runs (``benches/nodeset.py``).
     - ``runs/cpu.md``
   * - C6
     - Every trimmed error sat low and the untrimmed limit +8 % high.
     - serious
     - Flag threshold 7 uA (the steady pull less G times half a step); the DAC's bias
       diode and floors of 34 units, untrimmed limit +2.1 % at typical.
     - ``trim`` bench at typical and over the 12 seeds, before and after in
       ``doc/notes/trim-centring.md``; rows ``limit_source_mismatch`` and
       ``limit_sink_mismatch``
   * - V1
     - A sink comparison node at VDD - 0.4 V starves the DAC's cascoded PRE_SNK output.
     - serious
     - The comparison node stays a diode about 0.9 V below VDD.
     - ``core.toml`` row ``dac_match`` on the extracted DAC, each output at its
       comparison node's level
   * - V2
     - A PMOS pass from the comparison node puts a gain stage and a pole inside the limit
       loop.
     - serious
     - Not used; the sink keeps its NMOS cascode.
     - rows ``sense_stability_sink`` and ``limit_loop_pm``
   * - V3
     - An NMOS cascode at OUT = VDD - 1.0 V needs its gate above VDD at slow and cold.
     - serious
     - The sink range top moved to VDD/2 + 0.3 V (C1).
     - ``sense`` bench range ends; ``blk_sense_snk`` in ``runs/crossings.md``
   * - V4
     - Block rows of 2, 1 and 2 % could add up to 9 % of sink against source error.
     - moderate
     - Rows at 0.5 % each; range-end ratios within 1 % in project rows.
     - ``core.toml`` rows ``sense_src_ratio``, ``sense_snk_ratio``, ``dac_match``,
       ``cmp_trip`` (0.5 %) and ``*_ratio_ends_*`` (1 %)
   * - E1
     - ``make sim`` and ``.ci/run`` on a machine whose python3 is Debian's stop at
       ``pip install`` (externally managed, PEP 668).
     - serious
     - The packages go into a venv under ``build/`` (``make setup``); the Makefile puts its
       bin first on PATH for pytest and every ``signoff`` call, and ``.ci/run`` installs
       ``python3-venv`` and calls ``make setup``.
     - the set-up run named in the README: both commands in fresh clones with
       ``env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) PDK_ROOT=/opt/pdk``
   * - E2
     - The model is compared with the transistors at LIM 3, TRIM 16 only, and reads up to
       +6.8 % high at LIM 0, TRIM 0: the comparator's fixed excess was fitted at one
       preload and scaled with it.
     - serious
     - ``ilim_err_pct`` is the worst of LIM 0, 3, 7 at TRIM 16 and TRIM 0, 31 at LIM 3,
       source and sink, each against a transistor sweep of the same run; the comparator's
       trip is fitted from block runs at two preloads. The larger part of the excess was the
       output stage's off side, whose 0.14 to 0.21 mA in limit is sensed with the load; a
       block run (``benches/model_stage.sp``) now gives it to the model.
     - ``model`` bench, row ``model_agreement``; ``doc/notes/model-over-the-codes.md``
   * - E3
     - Sense ratio at the range ends on Magic's RC extraction, typical: source at VDD-0.2 V
       +1.84 %, sink at 0.2 V +1.81 %, against the 1 % row that the capacitance-only view
       meets; the booster's OUT input tapped the OUT trunk.
     - serious
     - The booster's OUT input and the replica's source are Kelvin taps at the centre of
       the pair's drains and sources, and the RDS port sits on the replica's drain stub,
       so that BIN reads the replica's drain. With resistance the range ends read -0.76 to
       +0.18 % and VDD/2 -0.11 to +0.08 % at the three corners.
     - ``signoff/sense_rc.toml`` (the six sense rows on the RC extraction, in CI);
       ``runs/sense-wiring.md``
   * - E4
     - Each device of a matched group sat in its own guard ring, the replica 4.1 um from
       its pair's nearest gates behind two ring bars, so diffusion-length and STI stress
       could shift it systematically; the comparator's diodes likewise.
     - serious
     - Pair and replica are single-finger units at one pitch inside one ring, the replica
       in the middle, a dummy unit at each end; in ``gd_cmp`` each half's mirror, floor
       cancel and one-way diode with its pull copy likewise.
     - ``layout/common.tcl`` (``gd::units``); DRC, LVS and the block rows of
       ``signoff/core.toml``
   * - E5
     - The tester procedure read TRIM[4:0], which was no pin, and applied the load before
       TEST, a state that no transistor run covered.
     - serious
     - TRIM[4:0] is an output of the IP; the procedure follows the transistor record's
       order (reset, TEST raised, the load within 1 us, the search).
     - ``doc/tester.md``, ``runs/trim-logic.md`` (``make trim-logic``)
   * - E6
     - The gain bench's LC servo fed back -2.5e-6 of OUT at 0.1 Hz and overstated the gain
       by about 1 dB.
     - moderate
     - Servo of 1 GH and 1 F, 2.5e-9 of OUT at 0.1 Hz; the deck prints it as
       ``servo_ratio`` and stops above 1e-7.
     - ``gain`` bench, row ``dc_gain``
   * - E7
     - Nothing checked that each point of the sense bench reached its OUT and load current
       before its margin was read.
     - moderate
     - The deck checks OUT within 20 mV and the load current within 2 % at every point (the
       opposite-limit points on the current alone, within 15 % of 40 mA) and fails the run
       on a miss; the 40 mA point at the sink range bottom, which the slices cannot pull
       to 0.2 V, sits at 0.35 V.
     - ``sense`` bench, rows ``sense_stability_source`` and ``sense_stability_sink``;
       ``doc/notes/sense-point-40ma-floor.md``
   * - E8
     - The trim bench printed ``fail`` and ``sar_unsettled`` but no row judged them.
     - moderate
     - Project rows, both 0, at every corner and over the 12 seeds.
     - rows ``trim_fail``, ``trim_fail_mismatch``, ``trim_sar_unsettled``,
       ``trim_sar_unsettled_mismatch``
   * - E9
     - A short to the far rail in limit spikes the output current to about 100 mA for
       some 50 ns, and the datasheet gave neither that nor the cell sizes nor the list of
       parts not built.
     - moderate
     - No circuit change (the limit takes over within 0.1 us); the datasheet gives the
       spike from a recorded run, every drawn cell's size and the parts not built.
     - ``rail_short`` bench, ``runs/short-to-rail.md``, ``doc/datasheet.md``
   * - W1
     - A shutdown window of 140 to 175 C untrimmed: hv thresholds move about +-45 mV at ss
       and ff, so the trip spreads about +-20 C, and one set by IBIAS times an rppd spreads
       +-43 C; with 20 C of hysteresis the release can fall below 125 C, where the detector
       would have two states and a part powered there could start off.
     - serious
     - ``gd_tsd``: a PMOS gate-voltage difference in weak inversion across rppd ratios
       against an NMOS gate voltage at a constant current from gd_bias, no trim; release
       at least 130 C and trip at most 190 C at every corner, hysteresis 10 to 25 C. The
       first cut spread 52 C between ss and ff (``doc/notes/tsd-process-spread.md``).
     - rows ``tsd_trip``, ``tsd_release``, ``tsd_release_mismatch``,
       ``tsd_release_mismatch_fast_hot``, ``tsd_hysteresis``; ``core.toml`` row
       ``tsd_trip_block``
   * - W2
     - LIM_SNK steps while the source is in limit: PRE_SRC's reference is fed from nodes
       that the PMOS half's switching moves, and the charge compensation was fitted with
       both halves switching together.
     - serious
     - The compensation refitted per half on the extracted DAC; see the rows
       ``dac_code_isolation`` and ``code_change_undisturbed`` for what the idle half's
       collapsed output does.
     - ``core.toml`` row ``dac_code_isolation``, project row ``code_change_undisturbed``
       (step bench, case 1); ``doc/notes/dac-code-isolation.md``
   * - W3
     - Section 9 adds about 85 MOS instances to every whole-circuit run; the step and
       start-up runs were already over their budgets.
     - serious
     - Per-run budgets of the plan; step and start-up stay in the datasheet's misses with
       their figures.
     - ``runs/cpu.md`` (per-run tally with the device count)
   * - W4
     - ``env -i PATH=/usr/bin:/bin`` finds none of the EDA tools, and a venv helps only if
       its bin leads PATH when ``signoff`` runs.
     - serious
     - The proof runs with PATH=/usr/local/bin:/usr/bin:/bin; make exports the venv's bin
       first.
     - the set-up run named in the README
   * - W5
     - A trip ends with the fault still present at the release temperature, above every
       temperature where the settle and margin rows run; a recovery row at 27 C into the
       follower load would miss it.
     - serious
     - Recovery judged at the corner's release less 2 C, into the follower load and into
       1 Ohm at LIM 3 with the peak printed. The short case misses at slow_cold, where the
       limit loop engages late at 169 C whatever the start (T2).
     - rows ``tsd_recovery``, ``tsd_recovery_short`` (pending);
       ``doc/notes/tsd-recovery-short.md``
   * - X1
     - The sink half enters limit from idle: the compensation capacitors of the groups
       that are off sit on psc and add their charge to the units' on yb, so the 1 Ohm sink
       short settles later (1.22 to 1.44 us at typical, 1.35 to 1.60 us at fast_hot).
     - moderate
     - Kept: ``overload_settle`` (2 us) holds at every corner. Gating each capacitor on
       the half's in-limit state would remove the cost but needs an in-limit signal from
       ``gd_cmp``; not built.
     - step bench ``settle_f_us``, row ``overload_settle``; the note's table
   * - X2
     - psc's drop below VDD in compliance was quoted as 0.35 to 0.45 V; the extracted
       DAC reads 0.45 to 0.56 V (LIM_SNK 7 to 0, typical).
     - minor
     - The note and the block reference give the measured drop.
     - ``doc/blocks.md``, ``doc/notes/dac-idle-half-collapse.md``
   * - X3
     - No whole-circuit case changes LIM_SNK while the sink is in limit, though the change
       slowed PRE_SNK's own settling on a code step (block run, 0 to 7: 1.4 to 2.0 us, was
       1.0 to 1.3 us).
     - minor
     - Not run on the whole circuit; the block figures stand in ``doc/blocks.md``.
     - ``blk_dac`` settling figures
   * - X4
     - The reverse direction (sink in limit while LIM_SRC steps) was judged by no row.
     - minor
     - The step bench's case 2 and a project row.
     - row ``code_change_undisturbed_sink``
   * - X5
     - ``blk_dac_iso`` loads each half as the IP does, but its held half is fed by a
       fixed current, so a rise of its preload above the floor and the excess clips the
       reading, and it never has an idle half enter limit.
     - minor
     - Accepted for a block row: a clipped reading still fails beyond 2 %; the entry is
       covered on the whole circuit by X1's cover.
     - ``core.toml`` row ``dac_code_isolation``
   * - T1
     - Release at fast_hot with mismatch: over 60 seeds mean 137.2 C, sigma 2.6 C, least
       130.8 C, so about 2.8 sigma above the 130 C row, which ran at typical only. The
       NMOS legs' offset (8u/8u) carried most of the spread.
     - moderate
     - NMOS legs 16u/16u (release sigma at fast_hot 1.5 C over CI's 12 seeds, least
       138.3 C, schematic); the mismatch row also at fast_hot.
     - row ``tsd_release_mismatch_fast_hot``
   * - T2
     - ``tsd_recovery_short`` misses at slow_cold, and its note blamed the trip: the
       comparison node XS sits collapsed in every state below the limit, and at 169 C the
       1 Ohm step with no trip overshoots alike (its sink case misses on its own, 2.03 us).
     - moderate
     - The note and the pending reason say so; the idle-half hold ("guepard-drive:
       architecture and budgets", section 11) is the fix.
     - ``doc/notes/tsd-recovery-short.md``; ``signoff/pending``
   * - T3
     - Just under the trip the flag inverter conducts crossover current and XMND starts to
       sink from GN before the hysteresis closes, since the feedback waited for TSD to reach
       tb's threshold: the block drew 18 to 21 uA at fast_hot within 0.02 C of the trip,
       against 15 uA.
     - minor
     - The flag inverter at l 4u; XMND driven from tb through its own inverter, so neither
       pull acts before the hysteresis closes. Driving XMNH from c, the reviewer's first
       proposal, closed the loop at the comparator but made the whole circuit's operating
       point fall back to a transient one at most seeds, since gmin holds c low in the
       search (``doc/notes/whole-circuit-op-tsd.md``); for the same reason the comparator's
       reference is 5 uA, which it draws only near the trip. The block's supply is judged up
       to 0.2 C under the trip.
     - row ``tsd_supply``
   * - T4
     - Size comments off: XMNH's on-resistance (0.8 to 1.9 kOhm at 2u, not 0.4), the
       crossing's slope (about 3 mV/K from 38 mV for 12.5 C, not 2.3), XMNC's offset sigma
       (0.88 mV), the MOS count (16 in the cell then).
     - minor
     - XMNH 4u; comments and the block reference corrected (18 MOS with XMND's inverter).
     - ``cells/gd_tsd.sp``; ``doc/blocks.md``
   * - T5
     - README, datasheet (pins, misses, parts not built) and ``runs/cpu.md`` lagged the
       merged block.
     - minor
     - Updated with the records of the sign-off run.
     - ``README.md``, ``doc/datasheet.md``, ``runs/cpu.md``
   * - L1
     - The plan's comparison-node hold kept the idle DAC in compliance: its code steps moved
       the other preload 4 to 5 %, and the hold loop had 25 to 43 degrees of margin.
     - serious
     - Lag node held through a switch.
     - ``doc/notes/overload-settle-heavy.md``
   * - L2
     - Idle clamp of psc cut from hk: sink loads just below the limit held hk at mid-rail,
       reading up to 1.4 % short; source entries kick ya 0.16 V.
     - serious
     - Follower gate 0.22 V above ya, cut at 0.5 uA (NEARK); kick kept.
     - ``doc/notes/sink-entry-collapse.md``
