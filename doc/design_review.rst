Design review
=============

The architecture (snap-pulse architecture, all sections) was reviewed three times,
before and during the first transistor cut and once the whole specification was
built. The first review worked concrete cases through headroom, range,
stability, budgets and simulation time. The second read the architecture and
the snap-pulse specification again and raised four more cases (S1 to S4). The
third took the model's DNL apart term by term and raised N1 to N9. Each row below gives the failing case as found, its
severity, what was changed, and the test or run that now covers it. Where the
part that would show the case is not built yet, the row says so and the case
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator's input pair pulls tens of femtocoulombs at every
       strobe. Against a floating 4 pF plate on one side and a 1 kohm source
       on the other, the kick shows up as tens of millivolts of differential
       error and code 128 goes missing.
     - high
     - The threshold is sampled onto its own 4 pF plate through a twin
       switch, so kick, pedestal and leakage are common-mode. Budget: at most
       0.1 LSB of differential error at the decision, 0.05 LSB left per
       decision.
     - comparator bench between two held plates (``kick_mv``, ``left_lsb``
       beside ``resolve_ns``); static codes 127 and 128
   * - R2
     - A flip search at exactly V1 leaves up to a whole ratio step on one
       side, and the gain term at x = +1 adds 0.12 LSB once the gain trim
       runs: 0.71 LSB of offset against 0.5.
     - high
     - Both searches place their voltage half a step beyond the ideal
       transition; after the gain search the ratio decision is read again
       and may move by one code.
     - Tcl tests against a scripted converter (known answers, both check
       directions, planted errors of both signs); offset_trimmed
   * - R3
     - Pinning T255 makes the gain error twice the difference of the T255 and
       offset residuals: 6.0 LSB against 4 with whole-step searches.
     - high
     - Half-step placement at V2 and the smaller offset residual leave
       1.9 LSB after trim; mirror drift held to 0.5 %.
     - gain_error_drift; the mirror bench prints the current at each point
   * - R4
     - Pinning x = +1 moves x = -1 by ten times q, while code 128 keeps all
       of the comparator offset v: 1.18 LSB of DNL against 0.9.
     - high
     - Comparator offset sigma at most 0.5 mV, q at most 0.2 fC, centred
       trim.
     - comparator bench ``offset_mv`` over ten mismatch samples (sigma in the
       README); mirror bench ``source_q_fc`` and ``sink_q_fc``; DNL at plus
       and minus 3 sigma waits for the model
   * - R5
     - CI time rested on an unmeasured conversion time; 30 s a conversion
       would take 140 minutes on 2 cores.
     - high
     - The first converter was timed; transition searches start from the
       code read at the ideal voltage.
     - conversion time in the README; CI's duration
   * - R6
     - The gain range ran out at ss_cold: MIM high, comparator gate, mirror
       ratio and a sink-only ratio trim add up to +16.7 % against 15 %.
     - medium
     - The mirrors' nominal gain is set on the total plate capacitance at
       typical; the ratio code moves sink and source by half each.
     - gain_trim rows; the static and trim benches print the gain code found
       at every corner
   * - R7
     - Rows with a negative maximum and the sign test of the sign-off tool.
     - none
     - None needed.
     - the rows themselves
   * - S1
     - DNL and missing codes are gated on the nominal model only. A part with
       a -1.2 LSB comparator offset keeps it at the transition into code 128
       while the ratio trim returns 127 and 129 to their places: code 127 is
       missing, and no row sees it.
     - high
     - The model bench must take DNL, INL and missing codes as the worst of
       the nominal run, the comparator offset at plus and minus 3 sigma (sigma
       from the comparator's mismatch run) and q of both signs.
     - the ``model`` bench: ``dnl``, ``inl`` and ``missing_codes`` are the
       worst of five model variants (nominal, the comparator offset at plus
       and minus 3 sigma with sigma 0.448 mV from the 30-sample run, and the
       charge per pulse of both mirrors at plus and minus the larger of
       0.15 fC and the extracted charges), each also printed alone
   * - S2
     - The DNL budget leaves out the ratio drift after trim (0.3 LSB moves 127
       and 129 but not 128) and the charge the strobe leaves, which follows
       the decision and adds up five times: 1.64 LSB against 0.9.
     - high
     - Both terms join the DNL budget, and the block budgets tighten before
       layout (comparator sigma 0.35 mV, ratio drift 0.2 %, strobe charge
       0.005 LSB give 0.87 LSB).
     - comparator bench ``left_lsb`` and ``offset_mv``; mirror drift from the
       mirror bench; ``dnl`` from the ``model`` bench
   * - S3
     - Nothing held the 64 tracking clocks: a start two clocks after busy
       falls converts a plate that has moved 0.11 V of a 0.4 V step, and done
       reports code 163 for 255.
     - high
     - busy stays high for 64 tracking clocks after reset and after every
       conversion, and start is ignored while busy is high.
     - the ``sequencer`` bench (``sequencer_bench``): a start right after
       done and right after reset must be ignored, busy must fall exactly
       64 clocks later, and a start held high must give 224 clocks from done
       to done
   * - S4
     - The strobe-to-cmp loop had one clock: clock-to-strobe, wiring, 5 ns of
       comparator, the cmp input path and setup in 7.8 ns, with no row on it.
     - high
     - The decision is read two clocks after the strobe, which costs eight
       clocks a conversion and leaves 15.6 ns for the loop.
     - the sequencer timing in every converter run; the strobe and cmp port
       budgets in the flow's SDC, held by ``flow_setup_slack`` and
       ``flow_hold_slack``
   * - M1
     - Copy pairs in weak inversion (gm/Id near 30) gave 1.5 to 2 % sigma of
       copy mismatch and 2.3 % of sink-to-source mismatch; one of eight
       samples ran the ratio search off its range.
     - high
     - Each copy pair is a long stack, saturated: low-Vt PMOS 192/38.4 um at
       gm/Id 12 (the ref pin window rules out more), NMOS 32/40 um at
       gm/Id 13. The lower unit of a stack is the source end of one channel.
       The source's amplifier pairs and loads are four times their first
       area, because their offset reaches the copy through the stack.
     - project rows ``mirror_ratio_sigma``, ``source_copy_sigma`` and
       ``sink_copy_sigma`` over eight samples in CI; ``make mismatch`` over
       30 samples (``doc/mismatch.md``); trim_covers_mismatch
   * - M2
     - Each enable edge handed a cascode gate parked at the rail to the
       amplifier output, and the slow loop remembered it: 0.95 % of sag over
       seven sink pulses.
     - high
     - The incoming gate is precharged from a replica loop and handed to the
       amplifier after a delay, while the outgoing gate stays on the
       amplifier until then. What is left is the copy stacks' own slow
       response to the copy drain's step at each edge.
     - project rows ``source_memory`` and ``sink_memory`` at both supply
       ends of every corner; still above 0.1 %, listed in ``signoff/pending``
       with three attempts
   * - M3
     - Two drift budgets for one ratio.
     - high
     - One ratio drift budget of 0.2 %; the mirror bench compares each point
       with 27 C and 1.8 V of the same process in the same run.
     - project row ``mirror_ratio_drift`` on the ``mirror`` bench's
       ``ratio_drift_pct`` at both supply ends of every corner; the bench also
       prints each mirror's drift and the copy drifts, which leave the trim
       mirror out
   * - M4
     - A ratio error trimmed at 27 C drifts with gm/Id, about 20 % of itself
       at -40 C and 125 C, and no CI row ran mismatch away from 27 C.
     - high
     - The 0.5 % ratio budget of M1 keeps the term near 0.09 LSB a sigma.
     - ``make mismatch-drift``: the eight samples at -40 C, 1.62 V and at
       125 C, 1.98 V, each with its own 27 C trim (``doc/mismatch_drift.md``)
   * - M5
     - A copy pair in triode follows the amplifier's offset and the edge
       steps through its drain voltage.
     - medium
     - No device of the signal path runs in triode; the copy stacks keep at
       least 30 mV above saturation at ss_cold with 1.25 V (source) or 0.45 V
       (sink) at the output.
     - operating point of each corner (recorded in the README)
   * - M6
     - Each trim point was a chain of 21 to 23 conversions, so CI time was
       set by the longest chains, not by total CPU.
     - medium
     - Each transition is found with one conversion: the held plate
       difference before the last strobe is read against the comparator's
       in-place threshold, and converted to a fraction of an LSB. Converter
       decks run at xtrtol 7 with KLU.
     - Tcl tests of the transition read (``tests/measure.test``); CI's
       duration in the README
   * - M7
     - ngspice lowercased the d_cosim path, so a clone in a folder with
       capital letters converted every input to code 0 and exited 0.
     - high
     - The bench include names the sequencer image relative to the run
       folder, into which the tester copies it. A conversion whose done never
       rose is an error that names the deck.
     - ``tests/tester.test``: log cases and one real conversion under a
       folder with capital letters
   * - M8
     - The comparator's share of the DNL budget was too large once M2 to M4
       were counted.
     - medium
     - Offset sigma at most 0.3 mV over 30 samples and q at most 0.15 fC for
       both mirrors. The input pair is 88/2 um, at the input capacitance
       budget; the latch no longer races the release devices.
     - project rows ``comparator_offset_sigma`` (30 samples),
       ``source_charge_error`` and ``sink_charge_error``; the offset and the
       sink's q still miss, listed in ``signoff/pending`` with three attempts
   * - M9
     - Mismatch before and after trim were read at the end of conversions
       with different pulse histories.
     - low
     - Both are read by one operating point of the trim mirror and both
       mirrors, enable on and outputs held at 0.85 V, the state at the end of
       tracking before the first pulse.
     - mismatch_before_trim and mismatch_after_trim
   * - N1
     - The charge per pulse and the memory of the gate-steered mirrors set the
       DNL: 0.84 LSB at tt with CI's parameters, 0.20 with q at zero and 0.65
       with the memory at zero.
     - high
     - The output cascode conducts all the time, and two switches at its
       drain steer the current to the plate or to the dump node, which the
       plate follower holds at the plate.
     - project rows ``source_memory``, ``sink_memory``,
       ``source_charge_error`` and ``sink_charge_error`` from the pulses
       bench; ``make dnl-budget`` runs the model with each term at zero. The
       source's memory is met; the charge rows and the sink's memory at ff_hot
       still miss, because the dump node has not settled at the turn-on (N5),
       and stand in ``signoff/pending``
   * - N2
     - Code 1 reads 0 at every corner, because seven source pulses in a row
       add up q and memory.
     - high
     - As N1.
     - ``static_typical`` at tt
   * - N3
     - A point of the trim or static bench read another point's trim.
     - medium
     - Each point trims itself. The shared trim and its test went.
     - the static, trim and model benches read nothing outside their own
       run folder
   * - N4
     - The model and the transistors trim to different ratio codes, and the
       model overstates DNL at the major carries.
     - medium
     - q and memory come from a core transient with free plates (N9). The
       comparison of major-carry code widths on the model and the
       transistors at the same codes is the next piece of work.
     - not covered yet
   * - N5
     - The follower must settle the strobe's release before the next
       turn-on.
     - high
     - The steered drain is kept within 20 fF extracted, and two clock
       periods separate the strobe's release from the next turn-on (the
       sequencer's gap clock).
     - project row ``follower_settling`` from the follower bench, and the
       dump-to-plate difference at every turn-on of the pulses bench. The
       class-A follower is still 17 to 22 mV off (CI run of 451d8db); the row stands in
       ``signoff/pending`` with three attempts
   * - N6
     - The follower's input makes the strobe's kick differential.
     - high
     - The follower's twin input device sits on vr with its own tail, and the
       comparator bench loads both plates with the follower.
     - ``comparator_kick``
   * - N7
     - The dump current at the top trim codes exceeds the follower's rating.
     - high
     - The follower's PMOS source of 28 units carries about 3 uA, so it sources and sinks at
       least 2.1 uA, within 4 uA of supply.
     - project rows ``follower_drive``, ``follower_tracking`` and
       ``follower_supply`` at both supply ends of every corner
   * - N8
     - An input outside the span would reach the regulation loops.
     - medium
     - The follower's output is to be held inside 0.45 to 1.25 V. The clamp
       is not built yet.
     - project row ``recovery`` at tt; the clamp stands in ``signoff/pending``
   * - N9
     - A held-plate bench cannot see N5 to N7.
     - high
     - q and memory come from the pulses bench, a core transient with free
       plates, the follower in place and the comparator strobing at the
       sequencer's timing, with q split by the previous pulse's direction.
       follower_loop runs with one and with both steered drains at both ends
       of the span and mid-span.
     - the mirror rows for q and memory; ``follower_loop_stability``
