Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand. A second review of the plan raised five more cases (R1 to R5). The table keeps
each failing case, its severity, the fix and what covers it in this project. "Not yet" names the
part of the build that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A stage whose two devices share one Ci is a charge-steering pair. With the source swing set
       only by the tail current, the common mode falls 126, 250, 520 mV stage by stage and stage 4
       runs out of headroom at 1.08 V.
     - blocks decisions, offset, model gain
     - Each stage fires once from a defined kick, in order, and is frozen by opening its drain
       switches. Stages 2 to 4 let their source follow the common-mode step of the stage before
       (a follower phase with the drains held at vdd) before their own kick, so the kick no longer
       has to exceed that step.
     - channel bench prints cm_latch_v and each stage's gain at every corner
   * - 2
     - Precharging stage k's drains after stage k+1 stored its level moves stage k+1's gates by
       about 270 mV and brings stage-1 mismatch back.
     - blocks decisions, offset
     - Stage k's precharge is released one cycle before stage k+1's diode opens. Its later
       precharge pulse (during the follower phase) finds the drains already at vdd.
     - channel bench, offset bench
   * - 3
     - Pixel reset inside the CTA reset leaves 1.1 mV on the column at cycle 8.
     - blocks decisions
     - The pixel is reset in cycles 19 and 20, once stage 1 is frozen. Stage 1 is pre-reset
       from cycle 19, its gates stay equalised to cycle 23, and its diode settles from cycle 24
       to cycle 10 of the next conversion, so the column has 24 cycles to settle before the
       diode opens.
     - channel bench with reset feedthrough
   * - 4
     - A diode reset keeps 5 to 15 % of the previous state, so a 20-electron event spoils the
       next conversion.
     - blocks decisions
     - Pre-reset of every stage: the two gates of each stage are equalised and pulled up before
       the diode settle, so each settle starts from the same point above the transfer point.
     - channel bench with one 20-electron event
   * - 5
     - Noise is about 113 uV at ff and 85 C with Cb = 2 pF, and .noise cannot show the transfer term.
     - blocks noise
     - Cb = 4 pF, Ci1 = 4 pF. The noise bench computes the transfer terms from the simulated
       charge.
     - not yet: noise bench
   * - 6
     - Five thresholds a sample in the ripple bench cost about 105 minutes of CI.
     - CI time
     - One train a sample, successive approximation from dout, four narrowed searches.
     - not yet: ripple bench, doc/runtime.rst
   * - 7
     - With the sink off in power-down the column floats up, and the first correct bit comes at
       conversion 3 or 4 after wake-up.
     - blocks wake-up
     - The sequencer holds a fixed stretch of 25 cycles with the sink on (finding 56), then
       converts at once.
     - wakeup bench
   * - 8
     - A conversion started from the DC operating point has no stage-1 gain, so a bisection over
       single conversions measures the latch.
     - offset and ripple unprovable
     - Every figure comes from a train started by rst_n, with warm-up conversions discarded.
     - every bench; the successive-approximation controller has known-answer tests
   * - 9
     - Opening the sink diode in power-down leaves the bench's 1 uA with no path.
     - power-down unprovable
     - The bench's bias is a PMOS mirror, a real source whose current falls to leakage when the
       pin is released (see R1).
     - powerdown bench
   * - 10
     - Kit inverters as phase drivers leak several times the 4 nA allocated at ff, 1.32 V, 85 C.
     - likely blocks power-down
     - Phase drivers are hand-written inverters with long L where they are off in power-down.
     - powerdown bench at ff
   * - 11
     - Stage 4's Ci sized as five times the latch input leaves no room for parasitics, so the
       cascade gain drops to about 300.
     - weakens offset margin
     - Each stage has an explicit output load and its Ci is sized against the whole node.
     - channel bench prints each stage's gain
   * - 12
     - Freezing stage 1 by pulling its gates to vss and restoring them costs 3.3 uW.
     - blocks active power
     - No stage moves its gates to freeze. Every stage is frozen by opening its drain switches.
     - channel bench (active_power row)
   * - R1
     - The power-down bench sums only vdd and ibias, so a sink left on (2 uA from col) reads a
       few nA, and a user who leaves ibias on puts 1 uA into every powered-down column.
     - blocks power-down
     - In power-down the sink disconnects its ibias diode as well as its output devices. The
       powerdown bench sums the vdd, ibias and col currents with the pixel powered and the bias
       source left on.
     - powerdown bench; the planted fault sink_diode_polarity (finding 18)
   * - R2
     - Column settling leaves out Cb, so a pixel reset late in the conversion leaves about 0.9 mV.
     - blocks decisions
     - The pixel reset moves to cycles 19 and 20, after stage 1 is frozen, and the stage-1 diode
       settles for 19 cycles after the gates are released from the equaliser. After power-down the sequencer holds 16 cycles with the
       sink on and every stage pre-reset before the first conversion.
     - channel bench with reset feedthrough; wakeup bench
   * - R3
     - Stages 2 to 4 are kicked below vss, where the source switch conducts and the freeze fails.
     - blocks decisions at ff
     - Sources of stages 2 to 4 are parked near a PMOS threshold during the gate reset and follow
       the common-mode step before firing, so a kick of about 4 nUT suffices and no source goes
       below vss. Freezing opens the drains, never moves the gates.
     - channel bench at every corner
   * - R4
     - The power budget omits recharging the stage-1 drains from the transfer point and the kick
       drivers.
     - weakens active power
     - Drain switches stay open during the diode settle, so the output nodes never leave vdd.
       The kick drivers are counted in the vdd pin.
     - channel bench (active_power row)
   * - R5
     - Power-down never takes effect if clk stops together with pd.
     - blocks power-down
     - pd forces the power-down state asynchronously; only its release is synchronised.
     - not yet: seq_bench case with clk stopped; powerdown bench stops clk with pd
   * - 13
     - With the kit's mismatch the threshold at tt spreads from +1199 to below -500 uV over 20
       samples, against 150 uV for the mean plus three sigma.
     - blocks offset
     - Partly fixed. The offset bench searches col - ref signed around zero, so every sample
       gives a figure. On the worst tt sample of the first build stage 1 carried nine tenths of
       the offset. Stage 1 now fires twice (findings 26 to 34), which took the sigma at tt from
       719 to 145 uV in four recorded attempts (doc/failures.rst). Stage 2 is the largest part
       left, and the row is still missed.
     - offset bench with 20 samples at tt, ss and ff by make mc (row open in signoff/pending)
   * - 14
     - The offset search covered 0 to 4095 uV, so a threshold below zero read exactly -500 uV, and
       the ripple search could end at the edge of its span.
     - offset and ripple unprovable
     - The offset search is signed, 10 steps of 4 uV over -2048 to +2044 uV, and flags a result at
       either end. Ripple is read from the latch inputs with a chord calibration of plus and minus
       100 uV. The full ripple search (outside CI) spans 256 uV around its own threshold and flags
       its edges.
     - tests/test_bench_ctl.py and tests/test_ripple.py (both sides of zero, both edges, swapped
       dout); tests/test_ripple_shift.py
   * - 15
     - ngspice stopped with "timestep too small" on other step sequences, one offset sample, one
       ripple sample and the 1.3 MS/s bench.
     - every row with mismatch or another input is unprovable
     - The stops were Newton runaways at the latch and flip-flop clock edges, where the default
       chgtol let the time step cross a regenerative edge in one step. chgtol = 3e-16 C, sharp
       clock drivers, wire loads on every phase net and inner stack node, a breakpoint after every
       rising clk crossing with 10 ps bridge delays, and a start from zero. See doc/failures.rst.
     - random photon runs at tt, ss and ff; every run of CI and of make mc (doc/runtime.rst)
   * - 16
     - The noise figure holds the bench pixel's own follower, more than the whole row.
     - blocks noise
     - The noise bench prints the bench pixel apart from the channel, and counts the second
       precharges of stages 2 to 4. The sink's output gates are held from the stage-1 diode
       opening until that diode closes again, which takes its reference side out: the channel's
       own noise is 76, 74 and 88 uVrms at tt, ss and ff. Longer lower devices in the sink, to
       lower its transconductance, cut the column part only from 39.6 to 36.9 uV (6 um) or
       35.1 uV (10 um) at tt and left the upper device 56 or 13 mV from saturation at ss
       (scratch .noise of the column), so the sizes stay.
     - noise bench at every corner in CI, tests/test_noise_sum.py
   * - 17
     - CI took 118 CPU-minutes without the mismatch rows, and a conversion cost about 9 s.
     - offset and ripple could not run in CI
     - Hand-written phase drivers (110 transistors instead of 140), a 10 ns time step with exact
       rising clk edges, the noise bench at the common step, and a ripple bench that reads one
       conversion a phase. The tighter chgtol takes back more than these save, so a conversion
       still costs about as much as before, and offset and ripple run by make mc, not in CI.
     - doc/runtime.rst from the CI run and the make mc run
   * - 18
     - The planted fault sink_gate_pd cannot fail the powerdown row.
     - the fault list is short of one circuit fault
     - Replaced by sink_diode_polarity: the PMOS of the sink's diode switch takes its gate from en
       instead of en_b, so in power-down the bias current flows into the gate clamp.
     - [[fault]] on spec:powerdown, caught at tt, ss and ff
   * - 19
     - Stage 1 keeps about 5 % of the previous conversion's difference, about 1 mV after a
       20-electron event.
     - weakens decisions after an event
     - Both fires of stage 1 see the same stored history, so it cancels with the static terms
       (not measured apart). The ripple bench still reads each chord and the base on the second
       of two conversions at the same input.
     - channel bench's event conversion
   * - 20
     - The worst of 10 ripple samples at tt misses 100 uV, and a ripple sample cost 17 to 20
       CPU-minutes.
     - blocks ripple; CI time
     - A ripple source without breakpoints, and one conversion a phase at the sample's own
       threshold (29 conversions a sample). On the worst sample of the final make mc run the full
       search reads 76 uV where the readout reads 611 uV, and no single part of the channel
       carries the ripple (doc/runtime.rst). With stage 1 firing twice the readout gives 89.9 uV
       on the worst ff sample, 76.2 uV on four ss samples and 76.8 uV at tt.
     - ripple bench with 10 samples at tt, ss and ff by make mc (row open in signoff/pending)
   * - 21 to 25
     - Output offset storage of stage 1 on the stage-2 coupling capacitor fails on power, noise, a
       carry between conversions and ripple.
     - rejects a proposed fix
     - Not built. Stage 1 fires twice instead (findings 26 to 34).
     - review of the double fire below

Review of the double fire
-------------------------

The correlated double fire of stage 1 changed the architecture, so one reviewer worked it through
by hand from the specification and the changed plan before it was built. The plan as reviewed
fired stage 1 first through crossed drain switches at zero input and then through straight ones
after the pixel transfer, into outputs precharged once, with the kick taken from the level that
the floating source reaches in the diode settle. Nothing was simulated in the review. The fix
column says what the built design does.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The one-cycle source pulse through a 0.5u/0.5u switch leaves 9 to 16 % of the source level,
       only fire 1 has its source released on the edge that closes its drains, and fire 2 starts
       with its drains 145 to 189 mV lower. The two fires' charges differ by up to 9 % at ss,
       which leaves 110 to 135 uV of a 1.5 mV static term.
     - blocks offset
     - The source switch is 2u/0.13u, and both pulses fall in the cycle just before their drains
       close (cycles 9 and 15). No cascode. What stage 1 leaves after the two fires is 21 to
       65 uV on the worst samples at tt, against 2 mV before the second fire.
     - offset bench by make mc; offset split in doc/failures.rst
   * - 27
     - With the source floating, the settle current at the diode opening is 0.11 to 0.14 uA and
       the kick follows the pull-up lift, so a kick of 50 to 80 mV gives a stage-1 gain of 0.8 to
       2.0, and the gain moves by 0.1 per mV of lift.
     - blocks decision margin, noise, model gain
     - The source is held at vss to the first cycle of the settle and then floats, which gives a
       kick of 144 mV and a stage-1 gain of 3.8 at tt. The kick still follows the lift; a
       replica level was not built.
     - channel bench stage gains at tt, ss and ff; noise bench
   * - 28
     - After power-down the first settle starts from the balance of pull-up and diode, so the
       first conversions run at a lower stage-1 gain, and on a mismatch sample the first correct
       bit comes after about 5.9 us.
     - blocks wake-up on silicon
     - After the clamp of finding 56 the wake-up stretch replays cycles 19 to 31 of the table with
       no fire, latch or transfer, so the first conversion starts from the same pre-resets and
       settles as every later one.
     - wakeup bench (without mismatch)
   * - 29
     - The load capacitors' mismatch times the drop of two fires is 36 to 45 uV sigma at the
       input, whatever the sizes.
     - blocks offset
     - Not removed. The loads grew to 1.5 pF with Ci at 5.5 pF, which lowers it by about a tenth.
     - offset bench by make mc
   * - 30
     - Stage 2 settles for 7 cycles instead of 10, so its restart residue grows 1.43-fold.
     - blocks offset
     - Stages 2 to 4 are pre-reset together in cycles 28 and 29, after stage 4's freeze, and
       settle from cycle 30, so stage 2 settles for 11 cycles. Its pair is 10u/0.5u.
     - offset split in doc/failures.rst
   * - 31
     - With flw2 from cycle 10 and drn2 from 16, stage 2 follows with open drains.
     - risk (power, stage-2 gain)
     - Not built that way: flw2 and drn2 keep cycles 16 to 18 and 16 to 21, which follow both
       fires' drop of about 0.4 V at tt.
     - channel bench stage gains at ss
   * - 32
     - Two fires raise the channel's noise to about 84, 82 and 95 uVrms, and to about 109 uVrms at
       ff with 1.08 V. The noise bench read the fire from kick1_p and counted one transfer and the
       stage-1 reset.
     - blocks noise at a crossing
     - The noise bench counts both fires' partition noise from their own charges, drops the
       stage-1 gate reset, which both fires share, and takes the column's sample spacing between
       the two fires. Ci grew from 4 to 5.5 pF.
     - noise bench at tt, ss and ff and at the crossings; tests/test_noise_sum.py
   * - 33
     - With the source floating the settle forgets a column move more slowly, so a 20-electron
       event can leave 40 to 240 uV on the next threshold.
     - risk to decisions after an event
     - Not measured apart at first. The stage-1 memory that both fires share was meant to cancel
       with the static terms, and it did not, because the fires' gains differed (finding 35).
     - channel bench's event_shift_uv at tt, ss and ff
   * - 34
     - If drx1 takes kick1's bit with its INVERTED and PHASE_OFF entries left, the crossed switches
       are closed in every cycle but fire 1. The plan placed the pixel transfer at cycle 11,
       inside fire 1.
     - minor
     - Bit 19 is cleared in both masks. The row logic transfers in cycle 12 (README, sync port).
     - channel and powerdown benches

Review of the double-fire build
-------------------------------

The double-fire build was reviewed by running CI on a clean clone, the offset bench at ff with its
20 locked samples, the ripple bench at ss with its 10, copies of the channel deck with other step
trains, and waveform runs of the channel deck read conversion by conversion. The worst ff offset
sample was then split by switching the kit's mismatch off one device group at a time. The fix
column says what the repaired design does; its review follows in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - After a 20-electron event the stage-1 gates hold 1.55 mV (tt) and 1.80 mV (ff), fire 2
       converts it 7 to 11 % more strongly than fire 1, and the next threshold moves by about
       140 uV at tt and 240 uV at ff. A train in which every event is followed by a 0.7 mV step
       reads each of those steps as 0 at ff. The pair had no cascode.
     - blocks decisions at ff after an event; adds to offset
     - NMOS cascodes (1u/0.13u) between the pair and both drain switches, with the diode switches
       on the pair's own drains, biased by cascode_bias (vcas 0.96, 1.03 and 0.80 V at tt, ss and
       ff). The fires' gains agree within 0.5 % at ss, 1.2 % at tt and 1.9 % at ff, against 8 to
       11 % before (doc/failures.rst).
       The channel bench follows its event with a 0.7 mV step and prints event_shift_uv.
     - channel bench at tt, ss and ff; fire gains recorded in doc/failures.rst
   * - 36
     - At ff with 1.32 V the two fires take the stage-2 gates to between -34 and -66 mV and the
       stage-2 source to -89 mV, and stage 2 fires from a Vgs near zero.
     - stage-2 headroom at ff; part of stage 2's offset
     - The stage-2 pair is 2u/3u, so its gates reset higher at ff and stay at 76 mV or more. Its
       source is still kicked to about -93 mV at ff: a weaker park that held it up cost stage 2's
       offset at ss (finding 44). The kick of stage 1 still follows the pull-up lift of its gates
       from vdd (reasons in the README). The channel bench prints stage2_low_v, the lowest stage-2
       gate or source level in stage 2's window, and its miss at ff is in signoff/pending.
     - channel bench stage2_low_v at tt, ss and ff
   * - 37
     - Offset at ff, sigma 223 uV: stage 2 itself 177 uV, stage 1 with the column 146, stages 3, 4
       and the latch 79. Causes: (a) the stage-2 pair ends its reset at 55 mV of Vgs in
       weak-inversion triode and stores 80 % of its threshold difference; (b) the fires' unequal
       gains; (c) the loads' mismatch times the fires' common-mode drop; (d) leakage of the off
       precharge and drain PMOS into the floating outputs at 85 C.
     - blocks offset
     - (a) Stage 2 ends its reset at 5.7 UT of Vgs at ff, stages 3 and 4 near 3.5 and 2.9 UT
       (finding 48); (b) the cascodes; (c) not
       removed, its bound is worked in doc/failures.rst; (d) the precharge PMOS is 2u/0.5u. The
       drain switches stay at minimum L, because longer ones mismatched the fires more.
     - offset bench by make mc (fifth attempt, doc/failures.rst)
   * - 38
     - The same CI took 18 minutes and 80 CPU-minutes on one host and 36 minutes and 142
       CPU-minutes on another.
     - CI budget
     - The budget is judged on the developer's own CI run.
     - doc/runtime.rst
   * - 39
     - Ripple at ss, all 10 samples: worst 92.6 uV by the latch-input readout, which has not been
       checked against the full search on the double-fire design.
     - ripple margin unproven
     - Not done in this change; the ripple row stays open.
     - not yet: ripple bench and ripple search by make mc

Review of the cascode change
----------------------------

The repair of findings 35 to 37 added cascodes and a bias block, so one reviewer worked the
changed plan through by hand before it was built, from the specification and the plan, at ss,
at ff with 1.08 V and at ff. Device figures came from operating points and sweeps of single
transistors of the kit; no channel, cascade or stage was simulated in the review. The plan as
reviewed had 2u/0.25u to 4u/0.5u cascodes, a 4u/0.5u stage-1 pair and stages 3 and 4 at
0.4u/1.2u and 0.3u/2.5u. The fix column says what the built design does.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - In power-down vcas is held at vdd over cascode channels near vss. A 4u/0.5u NMOS draws
       6 to 9.6 nA through its gate at 1.32 V and 85 C, so the power-down current at ff would
       be 28 to 35 nA, and 18.9 to 20.6 nA with 2u/0.25u cascodes.
     - blocks powerdown
     - Also seen in simulation: 21.4 nA at ff with 2u/0.25u. The cascodes are 0.25u/0.5u, the gate
       area of 1u/0.13u, and the bench reads 19.1 nA at ff with the park level of stages 2 to 4
       (17.5 nA without it). vcas is still held at vdd in power-down, so that it settles from above
       after the release.
     - powerdown bench at ff and at the ff_wcs crossing
   * - 41
     - With the drain held near 0.4 to 0.6 V the 4u/0.5u pair loses the current that its drain
       voltage lent it, each fire moves 9 to 11 % less charge, and the noise at ff rises to about
       105 uVrms by hand. Restoring the charge brings active power back to about 3 uW.
     - blocks noise as planned
     - Also seen in simulation, first at ss (101.5 uVrms). The pair is 8u/0.5u. Noise and active
       power are measured in CI (README).
     - noise bench at tt, ss and ff; channel bench power_uw at tt
   * - 42
     - The remaining mismatch of the fires comes mainly from the cascode's own output conductance,
       0.9 to 1.3 % at ff, and leaves 33 to 54 uV after an event at ff. A longer cascode (4u/1u,
       4u/2u) would give 1.7 and 1.4 %.
     - risk (memory, offset)
     - Also seen in simulation with 1u/0.13u (1.2 % at tt, 1.9 % at ff), but a longer cascode of
       the same W/L helped little. The match followed the drain headroom early in each fire. The
       cascodes are 0.25u/0.5u, and the fires agree within 0.90 % at tt, 0.52 % at ss and 0.66 % at
       ff for about 10 % less stage-1 gain at ff (doc/failures.rst). The event shift is 18.9, 4.4
       and 22.8 uV.
     - channel bench event_shift_uv; fire gains in doc/failures.rst
   * - 43
     - Each 4u/0.5u cascode puts 11 to 14 fC of gate charge on vcas at every fire, a step of 120
       to 140 mV on 0.18 pF that recovers in 1.5 to 1.9 us, so fire 1 and fire 2 see vcas about
       9 mV apart.
     - risk (fire matching)
     - The cascodes are 0.25u/0.5u, with the gate area of 1u/0.13u and about a quarter of
       2u/0.25u's 3 to 4 fC on vcas. The fire gains in doc/failures.rst were measured with the real
       vcas.
     - fire gains in doc/failures.rst
   * - 44
     - The 0.15u/5u park of the stage-2 source is not in weak inversion and too weak to settle in
       the 11 reset cycles, so the source level keeps 35 to 52 % of its starting error from one
       conversion to the next, and 2.6 % of the pair's threshold difference stays unstored at ss.
     - risk (stage-2 offset)
     - Also seen in simulation: with the 0.15u/5u park stage 2 added -392 and +323 uV to two ss
       offset samples. The stage-2 source keeps its earlier 0.3u/0.5u park (doc/failures.rst).
     - offset bench by make mc, split by stage
   * - 45
     - At ff with 1.32 V the stage-2 source follows the follower load and is kicked to about
       -14 to -43 mV, below vss.
     - minor
     - Also seen in simulation (-96 mV at ff). Stages 2 to 4 now park their sources a PMOS
       threshold above vpark, a level from park_bias that follows vdd less four thresholds, and
       stage2_low_v reads 0.032, 0.205 and 0.032 V at tt, ss and ff (findings 49 to 55).
     - channel bench stage2_low_v
   * - 46
     - The stronger stage 2 doubles its charge at ff, and its common-mode step at the stage-3
       gates grows to 0.35 to 0.42 V, so stage 3 fires from gates at 0.07 to 0.14 V with its
       source kicked to -0.11 to -0.13 V at ff.
     - risk (decisions, offset at ff)
     - Not changed at first. A scratch run of the channel at ff put the stage-3 gates as low as
       0.01 V and its source at -0.23 V in its window. With the park level (finding 45) the
       stage-3 gates stay above 0.22 V at every corner, while the kick still takes the stage-3
       source to -0.15, -0.12 and -0.08 V at tt, ss and ff for under half a cycle (scratch fire
       deck). Every bit is right and stage 3's gain is printed.
     - channel bench bit_errors and gains at ff and the crossings
   * - 47
     - The 2u/3u pair fires in moderate inversion, where the noise bench's partition term
       2nUT sqrt(q/Q) reads low: by hand the stage-2 partition noise is 1.22 to 1.31 times the
       bench's figure.
     - risk (noise row read low)
     - Not changed in the bench. Scaling the stage-2 partition term of the last CI run by 1.31 by
       hand moves the noise from 93.8 to 98.3 uVrms at ss and from 93.0 to 99.3 at ff.
     - not yet: noise bench with the partition terms from the measured gains
   * - 48
     - A longer NMOS has a lower threshold in this kit, so 0.4u/1.2u and 0.3u/2.5u end the
       stage-3 and stage-4 resets at 3.6 and 2.8 UT at ff, no better than before.
     - minor
     - Also seen in simulation. Short pairs (0.3u/0.2u and 0.2u/0.15u) ended at 5.6 and 6.1 UT
       at ff but raised the offset sigma at ss to 274 uV, mostly from stage 3, so stages 3 and 4
       keep their earlier sizes (doc/failures.rst).
     - offset bench by make mc, split by stage

Review of the park level
------------------------

Stages 2 to 4 now park their sources above vpark from park_bias, and the stage-1 cascodes are
0.25u/0.5u. This review was worked after the change had been built and run on scratch copies, not
before: one reviewer took the first version (vpark two NMOS and a PMOS Vgs below vdd) through by
hand at ss, ss with 1.32 V, ff with 1.08 V and ff, from the specification and the circuit files,
with operating points, sweeps and one transient of single transistors of the kit. No stage,
cascade or bias block was simulated in the review. The fix column says what the built design does.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - vpark (0.57 V at ff, 0.37 V at ff with 1.08 V) puts the stage-2 reset level within 0.13 to
       0.17 V of vdd, and the one-cycle pre-reset lifts the gates only 2 to 3.3 nUT above it, so
       the reset leaves 3.8 % of the pair's threshold difference unstored at ff and 12.9 % at ff
       with 1.08 V by hand (0.15 and 1.9 % with the earlier park).
     - blocks offset at ff with 1.08 V
     - Also seen in simulation: with a 2 mV threshold difference planted on stage 2 the first
       version stored 70.5 % of it at ff and 81.1 % at tt with 0.8 pF coupling capacitors, against
       95.0 and 94.8 % with the earlier park. vpark is now three NMOS Vgs and a PMOS Vgs below
       vdd, and the coupling capacitors stay at 0.4 pF, which stores 92.6 and 94.5 % (doc/failures.rst).
       A stronger pull-up stores more but costs about 0.1 uW at tt. The make mc split at ff puts
       102 uV sigma in stage 2 against 63 uV before, so the finding is not closed.
     - scratch fire deck with a planted threshold difference; offset bench by make mc
   * - 50
     - Stages 3 and 4 reset from vpark, which is 0.2 V lower at ff with 1.08 V than at ff, so their
       gates may fall to about 0.09 and 0.04 V in their windows there.
     - risk (decisions, stage-3 offset at ff with 1.08 V)
     - Not changed. With three NMOS diodes the stage-4 gates reach 0.11 V at ff (scratch fire
       deck). The channel bench prints only the stage-2 levels.
     - channel bench bit_errors at the crossings; not yet: stage-3 and stage-4 levels printed
   * - 51
     - After power-down the stage-2 gates start below the new transfer point, so the first resets
       charge the source and store a fraction unlike the steady one. vpark itself settles with
       0.44 us.
     - risk (wake-up on silicon)
     - Not changed. The wake-up bench has no mismatch and reads 2.40 us at every corner and
       crossing (README, doc/runtime.rst).
     - wakeup bench; not yet: wake-up on the worst offset sample
   * - 52
     - The power-down margin at ff is about 0.8 nA. The 0.25u/0.5u cascodes leak 0.77 nA each
       through their gates (0.30 nA for 1u/0.13u), and about 1 nA of park_bias's share is not
       explained by its devices' operating points.
     - risk (power-down)
     - Not changed. The powerdown bench reads 19.1 nA at ff. A 0.15u/1u header or 0.15u/0.3u
       cascodes would save 0.15 and 1 nA; the second needs the fire match checked again.
     - powerdown bench at ff and the ff crossings
   * - 53
     - Supply ripple in cycle 28 moves the stored fraction of finding 49 (1.4 % of the threshold
       difference for 30 mV at ff), about 8 uV at the input at ff and 19 uV at ss on a
       three-sigma sample. vpark itself sees 0.8 % of a 33 MHz ripple.
     - risk (ripple)
     - Not changed. The ripple bench was not run on this design.
     - not yet: ripple bench by make mc
   * - 54
     - The two-device park carries 161 to 212 nA at the end of the stage-2 reset and settles the
       source as the single PMOS did.
     - minor
     - No change needed.
     - channel bench at tt, ss and ff
   * - 55
     - The narrow cascodes leave the transfer devices' drains at 0.27 to 0.34 V at ss and 0.06 to
       0.21 V early in a fire at ff, so the pair starts each fire at ff in triode.
     - minor
     - No change. The fire match was measured in the scratch fire deck (doc/failures.rst), and the
       offset bench by make mc draws the cascodes' mismatch with the rest.
     - scratch fire deck; offset bench by make mc
   * - 56
     - A long power-down or reset leaves the stage-1 gates at vss, so the first correct bit came at
       5.9 us (tt) and 7.2 us (ss).
     - blocks wake-up
     - Ten-cycle wake-up clamp with a sink boost.
     - wakeup bench from three settled starts
   * - 57
     - The boost acted on col alone, so a reference column on a pd-switched sink read conversion 0
       wrong with valid high.
     - blocks wake-up
     - Boost on both columns; sink tracked until valid (replaced, row 59).
     - wakeup bench starts 3 to 5
   * - 58
     - The README did not say how the row logic must treat the pixels around a wake-up.
     - minor
     - Ports table states it.
     - wakeup bench; scratch reruns (README)
   * - 59
     - Conversion 0 after a release sampled the noise of the sink's mirror side, 102.6, 118.9 and
       109.5 uVrms at tt, ss and ff.
     - blocks noise
     - Sink held in every conversion; only its lower devices held, degenerated, transmission-gate
       hold switch.
     - noise bench, both cases; wakeup bench
