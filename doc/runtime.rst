CPU time
========

CI runs `signoff run` on signoff/poira.toml: the channel, wake-up, noise and power-down benches
at tt, ss and ff, and the planted fault on the power-down bench. The offset and ripple benches,
with their 20 and 10 mismatch samples a corner, run by `make mc` from bench/mc.toml, because
together they need about three times the CPU of the rest.

Every ngspice run is single-threaded. The seconds below are wall times of runs that had a core
each on a machine with 8 cores, which is close to their CPU time.

CI
--

The last CI run, `bash .ci/run` in a sibling clone ../ci-check of commit 4145bba (the column
sink held in every conversion, its lower devices degenerated, the noise bench scoring conversion 0
as well) with an empty HOME and nothing else running, took 13 minutes 21 seconds on 8 cores and
78.0 CPU-minutes (user and system time of the whole run, with the build and 133 pytest cases beside
signoff, pytest in 155 s), exit 0. Its last lines were LOCK PASS (2 of 2), spec OPEN (6 of 14),
faults PASS (1 of 1) and SIGNOFF OPEN. The seconds of each ngspice run, from the times of its run
folder's files:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - channel (105 conversions)
     - 713
     - 668
     - 685
   * - wakeup (start 0, nine releases)
     - 479
     - 467
     - 475
   * - wakeup starts 1 to 5 (post step)
     - 204
     - 195
     - 203
   * - noise (two .noise cases)
     - 67
     - 72
     - 67
   * - powerdown
     - 30
     - 33
     - 37

The run is within both budgets on this machine. A host 1.75 times slower would need about 137
CPU-minutes.

A second run the same way, of commit e83c3ad (the same circuits, with the noise deck checking each
hold-line reading on its own), took 19 minutes 30 seconds and 114.2 CPU-minutes, exit 0, with the
same last lines; the machine ran slower than in the run above (pytest 170 s against 155 s). It is
within both budgets here; a host 1.75 times slower would need about 200 CPU-minutes.

The CI run before, of commit e8e77db (the wake-up boost on both columns, the sink tracking until
valid, the wake-up bench with its six starts), the same way, took 15 minutes 46 seconds and 91.7
CPU-minutes, exit 0, with the same last lines; its channel bench took 865, 799 and 831 s, its
wake-up bench 588, 584 and 594 s with 206, 209 and 204 s of post step, its noise bench 83, 81 and
74 s.

A second CI run the same way, of commit 712fdad (the same circuits and benches, with the README
and doc/runtime.rst changed), took 14 minutes 53 seconds and 86.9 CPU-minutes, exit 0, with the
same last lines and figures. A third, of commit 24118a2 (the wake-up deck's release labels set in
fewer blocks, the boost cell's second port renamed), took 13 minutes 12 seconds and 76.7
CPU-minutes (channel bench 709 s at tt), exit 0, with the same last lines, figures and fourteen
wake-up case lines right from conversion 0 at tt, ss and ff.

In the run of commit e8e77db the machine ran the channel bench about 1.35 times slower than in the
run of commit ebaf3a2 below (865 s against 619 s at tt), so CPU-minutes from different days do not
compare. The three wake-up starts that commit added cost about 120 s of post step at each corner.
At the speed of the 155.7 CPU-minute run below (channel bench 1619 s at tt, 1.87 times slower) the
e8e77db run would have taken about 170 CPU-minutes and the run of commit 4145bba (channel bench
713 s at tt, 2.27 times faster than that run) about 177, both over the budget of 150.

The CI run before, `bash .ci/run` in a sibling clone ../ci-check of commit ebaf3a2 (the wake-up
clamp and sink boost, the wake-up bench with its three starts) with an empty HOME and nothing else
running, took 11 minutes 1 second on 8 cores and 63.4 CPU-minutes, exit 0, with the same last
lines. Its channel bench took 619, 597 and 603 s, its wake-up bench 436, 416 and 422 s with 67, 68
and 68 s of post step. Three earlier CI runs of the same circuits took 11 minutes 15 seconds and
64.2 CPU-minutes (commit 1b7c375) and 11 minutes 54 seconds and 67.3 CPU-minutes (commit
aad66a4), both with the same figures, and 11 minutes 56 seconds and 68.5 CPU-minutes (commit
20edab3, without the shunts of the wake-up deck).

The CI run before those, `bash .ci/run` in a sibling clone ../ci-check of commit b804a26 (the same
circuits and Makefile as below, with ../shared resolving) and an empty HOME, took 22 minutes 27
seconds on 8 cores and 119.8 CPU-minutes, exit 0. Its last lines were LOCK PASS (2 of 2), spec OPEN (6 of 14),
faults PASS (1 of 1) and SIGNOFF OPEN. It is within both budgets, while the two runs below, on the
same circuits a little earlier, were over 150 CPU-minutes; the machine's speed moved between them.

The CI run before that, `.ci/run` on a clean clone of the design with the narrow stage-1 cascodes and the
park level of stages 2 to 4 (commit 90991d7) with an empty HOME and nothing else running, took 28
minutes 49 seconds on 8 cores and 155.7 CPU-minutes (user and system time of the whole run, with
the build and 117 pytest cases beside signoff, pytest in 238 s). Its last line was SIGNOFF OPEN,
with spec 6 of 14 items and the planted fault passed. signoff ran with -j 6, two cores left to
pytest. The seconds of each ngspice run, from the run folders:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - channel (105 conversions)
     - 1619
     - 1570
     - 1573
   * - wakeup (eight releases)
     - 1129
     - 1197
     - 1152
   * - noise
     - 151
     - 148
     - 148
   * - powerdown
     - 74
     - 77
     - 69

That is within the 30 minutes on 8 cores and 5.7 CPU-minutes over the budget of 150. The CI run
before it, on commit 4a38288 (the same circuits) with signoff at -j 8 and pytest beside it, took
29 minutes 52 seconds and 155.9 CPU-minutes, with the channel runs at 1646 to 1654 s, so leaving
two cores free shortened the wall time and not the CPU time. On scratch copies on this machine the
channel bench at tt ran 1348 to 1380 s for earlier steps of this change and 1519 s for the final
circuits with every core busy, against 1467 s in the CI run of the
cascoded design (commit 17bd7a6, 30 minutes 7 seconds, 142.4 CPU-minutes, pytest before signoff).
We did not find what takes the CI runs longer, and the budget is missed on this machine until the
benches' cost comes down.

Earlier runs
~~~~~~~~~~~~

The CI run before, `.ci/run` on a clean clone of the double-fire design (commit e9e192b) with an
empty HOME and nothing else running, took 35 minutes 47 seconds on 8 cores and 141.6 CPU-minutes
(user and system time of the whole run, with the build and 98 pytest cases in 3.5 minutes). Its
last line was SIGNOFF OPEN, with spec 6 of 14 items and the planted fault passed. The seconds of
each ngspice run, from the run folders:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - channel (105 conversions)
     - 1775
     - 1766
     - 1802
   * - wakeup (eight releases)
     - 1136
     - 1092
     - 1167
   * - noise
     - 144
     - 158
     - 155
   * - powerdown
     - 80
     - 90
     - 88

That is over the aim of 30 minutes on 8 cores, and within the 150 CPU-minutes. Every bench took
about 1.7 times its seconds in the earlier CI runs below, and most of it is the machine: the
single-fire design's powerdown bench at tt (commit d065c88) took 76 s beside the double-fire
design's 86 s, run side by side on this machine after the CI run, against 48 s in the earlier
runs. So the double fire costs about an eighth more time a conversion, and this machine ran
about 1.6 times slower than the one of the earlier runs. An earlier CI run of the same commit
that shared the machine with the make mc run took 33 minutes 50 seconds and 142.4 CPU-minutes.

The earlier CI runs, on the single-fire design, took 20 minutes 20 seconds and 94.2
CPU-minutes, 20 minutes 56 seconds and 97.1 CPU-minutes, and 25 minutes 11 seconds and 113.1
CPU-minutes, with these seconds in the first of them:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - channel (105 conversions)
     - 993
     - 943
     - 970
   * - wakeup (eight releases)
     - 691
     - 658
     - 670
   * - noise
     - 86
     - 91
     - 87
   * - powerdown
     - 48
     - 50
     - 42
   * - powerdown with the fault sink_diode_polarity
     - 48
     - 57
     - 52

With their 90 trains (274 CPU-minutes in the make mc run below) the offset and ripple benches
would take CI to about 370 CPU-minutes, over the budget of 150. Even at 3 s a conversion their
1,770 conversions would take about 89 CPU-minutes, more than what is left.

A run of the single-fire design with chgtol = 1e-16 C took 32 minutes on 8 cores and 151
CPU-minutes, one minute over the budget, which is why the design uses 3e-16 C.

Cost of a conversion
--------------------

We measured a run of 12 conversions of the whole channel at tt (13.5 conversion times with the
start) before and after the changes of this build, from the same deck. The two runs ran side by
side with a third ngspice run on the machine, so their seconds compare with each other and not
with the tables above.

.. list-table::
   :header-rows: 1

   * - Setting
     - Newton iterations
     - Time points
     - CPU seconds
   * - first build (sine clock, 5 ns step, generated phase drivers)
     - 36,028
     - 6,826
     - 88
   * - this build (chgtol = 3e-16 C)
     - 48,785
     - 11,119
     - 110

The iterations of the same deck moved as follows with each change: the hand-written phase
drivers 33,755, wire loads with a breakpoint at every clk crossing and a 10 ns step 34,361, a
breakpoint at rising crossings only 31,680, the sharp clock drivers and the start from zero
31,334, chgtol = 1e-15 C 41,443, chgtol = 3e-16 C 48,785 and chgtol = 1e-16 C 55,965. An
iteration got about a fifth cheaper with 33 transistors less in the phase drivers, but a
conversion now costs about a quarter more CPU than before: 6.7 s alone on this machine (91 s for
the deck), not the 3 s we aimed at.

We stop here for the following reasons, each measured on the same deck:

- A perf profile of four conversions puts 61 % of the CPU in the PSP model's evaluation and 18 %
  in the maths library that it calls, so about four fifths of the time is the evaluation of about
  240 PSP transistors (217 in the channel and 23 in the bench) at each Newton iteration. The
  matrix and the rest of ngspice take 17 %, and the two co-simulated models under 0.1 %.
- The accepted time points sit at the clock and phase edges. The eight quiet cycles of a
  conversion take 7 points each, and the busy cycles 15 to 58, 845 points a conversion in all,
  with about a quarter of the tried steps rejected by the truncation error.
- KLU instead of Sparse 1.3 ran the same 48,785 iterations in the same time (112 against 112 s,
  side by side), itl4 = 25 changed nothing (no step fails Newton), and a 20 ns print step saved
  5 % of the iterations and no CPU.
- chgtol = 3e-16 C costs 56 % more iterations than the default chgtol on the same deck (31,334),
  and it is what stops the runaways of doc/failures.rst, so we keep it.

The 60 offset and 30 ripple trains alone took 221 CPU-minutes at chgtol = 1e-15 C (below), so
they cannot join CI within its 150 CPU-minutes at this cost a conversion.

Corner crossings
----------------

The design with the column sink held in every conversion and its lower devices degenerated
(commit 4145bba, schematic) ran outside CI at eight crossings: `signoff sim -j 8
bench/crossings.toml wakeup channel noise powerdown --corner
ff_low,ss_high,ss_bcs,ff_wcs,sf_mid,fs_mid,ss_hot,ff_cold`. Every one of the fourteen wake-up
releases read right from conversion 0, and every channel run read no bit wrong:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Wake-up, worst of 14 (us)
     - Power-down (nA)
     - Noise of the channel (uVrms)
     - Bits wrong of 100
   * - ff_low
     - ff, 1.08 V, 85 C, bcs
     - 2.40
     - 15.2
     - 118.1 (missed)
     - 0
   * - ss_high
     - ss, 1.32 V, 0 C, wcs
     - 2.40
     - 1.65
     - 65.3
     - 0
   * - ss_bcs
     - ss, 1.08 V, 0 C, bcs
     - 2.40
     - 1.58
     - 89.8
     - 0
   * - ff_wcs
     - ff, 1.32 V, 85 C, wcs
     - 2.40
     - 18.7
     - 91.9
     - 0
   * - sf_mid
     - sf, 1.20 V, 27 C
     - 2.40
     - 2.00
     - 78.9
     - 0
   * - fs_mid
     - fs, 1.20 V, 27 C
     - 2.40
     - 2.81
     - 82.1
     - 0
   * - ss_hot
     - ss, 1.08 V, 85 C, wcs
     - 2.40
     - 2.29
     - no figure
     - 0
   * - ff_cold
     - ff, 1.32 V, 0 C, bcs
     - 2.40
     - 5.03
     - 66.2
     - 0

A run of the same crossings before the sink's footers moved above its resistors stopped in the
ff_cold wake-up bench (start 1, time step too small; doc/failures.rst); its other figures were
within 0.05 uVrms and 0.01 nA of these. The design with the sink tracking until valid (commit
e8e77db) read the same wake-up figures, 117.6 uVrms at ff_low and up to 19.3 nA (ff_wcs).

The design before, with the clamp and the boost in the sink (commit aad66a4), read the same
wake-up figures at these crossings, noise figures within 0.1 uVrms, and up to 0.4 nA less
power-down current (18.9 nA at ff_wcs); its channel bench was run at ff_low, ss_high, ss_bcs,
ff_wcs and ss_hot only.

The noise at ff with 1.08 V still misses the row (noise_ff_low in signoff/pending). At ss with
85 C the noise bench stops at its check that each stage at least doubles the gain before it:
stage 1 gives only 1.5 from its gates to the stage-2 gates there (the channel bench reads a
stage-1 gain of 1.28 from the input), and the design before the clamp (commit 581dd5b) stops at
the same check. It is listed as noise_ss_hot. In the noise bench at ss, ss_high and ss_bcs the
operating point converges only through ngspice's transient fallback (at ss on commit 581dd5b as
well; the crossings were not run there). The runs below are of the design before the clamp.

`signoff sim -j 4 bench/crossings.toml channel wakeup noise powerdown --corner
ff_low,ss_high,ss_bcs,ff_wcs` ran the channel outside CI at the crossings that the specification's
ranges allow, on the design with the narrow stage-1 cascodes and the park level of stages 2 to 4
(commit f1acea9, schematic, beside the make mc run below):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Bits wrong of 100
     - Shift after the event (uV)
     - stage2_low_v (V)
     - Wake-up (us)
     - Noise of the channel (uVrms)
     - Power-down (nA)
     - Active power (uW)
   * - ff_low
     - ff, 1.08 V, 85 C, bcs
     - 0
     - 19.8
     - 0.084
     - 2.04
     - 114.4 (missed)
     - 15.1
     - 2.19
   * - ss_high
     - ss, 1.32 V, 0 C, wcs
     - 0
     - 22.7
     - 0.036
     - 2.04
     - 66.1
     - 1.64
     - 3.81
   * - ss_bcs
     - ss, 1.08 V, 0 C, bcs
     - 0
     - 10.4
     - 0.147
     - 2.04
     - 89.1
     - 1.64
     - 1.86
   * - ff_wcs
     - ff, 1.32 V, 85 C, wcs
     - 0
     - 23.6
     - 0.111
     - 2.04
     - 90.8
     - 18.8
     - 4.02

Every bit is right, every wake-up takes 2.04 us, and the stage-2 gates and source stay above vss
at every crossing. Active power is a row at typical only, so the figures at 1.32 V are recorded
and not held to it. The noise at ff with 1.08 V misses the row, with the partition noise of the
two stage-1 fires (76.0 uV) and the later stages (73.8 uV) the largest parts. Stage 1's kick
follows the pull-up lift of its gates from vdd, which is smallest at low supply, and the gain from
the input to stage 2's gates is 2.4 there. The miss is listed in signoff/pending (noise_ff_low).

The cascoded design before the narrow cascodes and the park level read 117.4 uVrms at ff with
1.08 V, stage2_low_v of -0.017 and -0.052 V at the two fast crossings and every other figure
within its row. The double-fire design before the cascodes read 118.1 uVrms there, and its channel
and wake-up runs at the crossings did not complete. Before the double fire every row held at every
crossing (noise 99.0, 65.7, 77.6 and 83.2 uVrms, power-down 15.0, 0.80, 0.68 and 17.7 nA, wake-up
2.04 us, no bit wrong). The first of those runs found the wake-up missed at ff with 1.08 V and at ff
with wcs passives (7.26 us), which the power-down clamp of the sink's held gates mended
(doc/failures.rst).

Offset and ripple
-----------------

`signoff sim -j 4 bench/mc.toml offset --corner tt,ss,ff` on the design with the narrow stage-1
cascodes and the park level (commit f1acea9) took 58 minutes beside the corner crossings (four
runs) and about 280 CPU-minutes. Every ngspice run completed. Mean plus three sigma: 285 uV at tt,
449 at ss and 575 at ff (sigma 86, 129 and 181 uV); the samples and their split by stage at ff are
in doc/failures.rst (fifth attempt). The ripple bench was not run on this design.

The run before, on the cascoded design with 1u/0.13u cascodes and the earlier park, took 56
minutes with -j 5 beside the corner crossings and read 286, 369 and 524 uV (sigma 88, 116 and
161 uV).

Double fire before the cascodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff sim -j 8 bench/mc.toml offset ripple random channel_fast --corner tt,ss,ff` on the
double-fire design, beside the corner crossings and, for its ripple part, beside the last CI run.
Eight offset runs (ss samples 17 to 20 and ff samples 1 to 4) and the three channel_fast runs
were stopped by mistake from this shell. The eight offset decks were then run again by ngspice
in folders of their own, from the decks that signoff had written, with the same seeds, so every
sample has its figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (uV)
     - Sigma (uV)
     - Mean plus three sigma (uV)
     - Lowest and highest sample (uV)
   * - tt
     - -3
     - 145
     - 437
     - -274, +190
   * - ss
     - -15
     - 147
     - 456
     - -274, +198
   * - ff
     - -15
     - 223
     - 684
     - -474, +382

The ripple bench read the double-fire design's shift at every ff sample and at ss samples 7
to 10: worst 89.9 uV at ff (sample 6; the ten samples 27.6 to 89.9 uV) and 76.2 uV at ss (samples
7 to 10: 57.0, 76.2, 21.1 and 28.6 uV), each read inside the plus and minus 100 uV chords. The tt
samples and ss samples 1 to 6 ran at low priority beside the last CI run, were stopped while it
was measured, and signoff ended them at its 30-minute limit. We ran the ten tt decks that signoff
had written again with ngspice, in folders of their own, and read them with bench/ripple_shift.py
by hand: worst 76.8 uV (sample 1; the ten samples 6.6 to 76.8 uV). The readout has not been
checked against the full search on this design. In the same batch the channel at 1.3 MS/s (channel_fast)
read every bit right at tt, ss and ff.

Before the double fire
~~~~~~~~~~~~~~~~~~~~~~

`signoff sim -j 6 bench/mc.toml offset ripple --corner tt,ss,ff` on the single-fire design
(chgtol = 3e-16 C, sink hold) took 46.2 minutes beside two other runs and 274 CPU-minutes. Every
ngspice run completed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Figures
   * - offset (15 conversions a train)
     - 60
     - 131
     - mean plus three sigma 2201 uV at tt, 2871 at ss, 2682 at ff; sigma 719, 948 and 870 uV;
       sample 20 at ss and at ff at the lower edge of the search (-2048 uV), so those two sigmas
       are low
   * - ripple (29 conversions a train)
     - 30
     - 143
     - worst sample 227 uV at tt, 611 at ss, 498 at ff, each read beyond the chords and
       extrapolated; 14 of 28 samples over 100 uV; at ss samples 2 and 3 gave no figure, because
       their chord gains differ in sign

The run before it, at chgtol = 1e-15 C and before the sink hold, took 29.4 minutes and 221
CPU-minutes on 8 cores and gave 2236, 2732 and 2641 uV for the offset and 518, 232 and 537 uV for
the worst ripple sample.

The ripple bench reads the shift from the latch inputs: one conversion a phase at the sample's own
threshold, calibrated by chords of plus and minus 100 uV around it. We checked it once against the full search
(bench/ripple_search.sp, 96 conversions, 2 uV steps over 256 uV around the sample's own
threshold) on the worst tt sample of the run at chgtol = 1e-15 C and on one near the limit, from
the same mismatch draws:

.. list-table::
   :header-rows: 1

   * - Sample (tt)
     - Threshold without ripple, readout / search
     - Worst shift, readout / search
     - Shifts at phases 0 to 7, readout / search (uV)
   * - 3
     - 2 / -119 uV
     - 518 (extrapolated) / 122 uV
     - 13, 184, 35, -253, -275, 518, -14, -52 / 122, 54, 20, -62, 122, -54, -70, -6
   * - 8
     - 1022 / 1055 uV
     - 96 / 66 uV
     - -9, -24, -41, -94, 7, 96, 21, 18 / -14, -28, -66, -38, 26, 34, 54, -34

The two methods do not agree. Even the thresholds without ripple differ, by 121 and 33 uV,
although both are found by successive approximation, only with other histories. The channel
keeps about 5 % of the previous conversion's input (design review, finding 19), so its threshold
depends on what came before, and the readout, which reads single conversions after large steps of
the chords, cannot be trusted at this level. Both methods put the worst sample over 100 uV. The
readout stays the ripple bench because it fits about a third of the CPU of the search, and the
check must be repeated once the memory of stage 1 is fixed.

We repeated the check on the worst sample of the final make mc run, ss sample 7, whose readout
gives 611 uV (extrapolated), with scratch copies of the search deck that carry that sample's
mismatch. The search reads a threshold of -445 uV without ripple and a worst shift of 76 uV
(shifts -10, 0, -28, 16, 66, 66, 76 and 10 uV at phases 0 to 7), inside the row. To look for the
coupling path we then fed one part of the channel at a time from the clean supply:

.. list-table::
   :header-rows: 1

   * - Clean supply for
     - Threshold without ripple (uV)
     - Worst shift (uV)
   * - nothing
     - -445
     - 76
   * - the phase drivers
     - -445
     - 128
   * - the cascade
     - -445
     - 66
   * - the latch and the flip-flop
     - -539
     - 162

No part stands out. Taking the ripple off one part moves the shifts by up to 90 uV either way, and
the last run moved even the threshold without ripple by 94 uV, which no supply split should do.
These differences are of the size of the numerical error of a threshold (doc/failures.rst,
"Threshold moved by the time step") and of the channel's memory, so the coupling path is not found
yet, and the readout overstates this sample by a factor of eight.

Random photon sequence
----------------------

The random runs of the double-fire design had not finished when this record was written, so the
figures below are of the single-fire design.

`signoff sim -j 2 bench/mc.toml random --corner tt,ss,ff` on the single-fire design (chgtol =
3e-16 C, sink hold): 100 scored conversions of Poisson arrivals (mean 1 electron, 1 mV an
electron, fixed seed), after five warm-up conversions. All three runs completed with no bit wrong,
as they had at chgtol = 1e-15 C before the sink hold. The electron counts of the scored
conversions, the same at every corner:

    2 0 1 0 2 1 0 0 1 4 3 1 3 4 2 0 1 2 1 2 0 0 4 0 4 0 0 1 1 3 0 1 1 1 0 0 0 0 0 0
    0 1 0 1 1 1 3 0 1 1 0 3 1 0 0 3 1 2 2 3 3 0 1 0 0 0 0 1 1 0 1 2 1 0 1 2 1 1 0 1
    0 2 1 2 0 2 0 0 1 2 0 0 1 1 0 0 1 1 0 1

and the bits, right at tt, ss and ff:

    1 0 1 0 1 1 0 0 1 1 1 1 1 1 1 0 1 1 1 1 0 0 1 0 1 0 0 1 1 1 0 1 1 1 0 0 0 0 0 0
    0 1 0 1 1 1 1 0 1 1 0 1 1 0 0 1 1 1 1 1 1 0 1 0 0 0 0 1 1 0 1 1 1 0 1 1 1 1 0 1
    0 1 1 1 0 1 0 0 1 1 0 0 1 1 0 0 1 1 0 1

In the same batch the channel at 1.3 MS/s read one bit wrong at tt and one at ff, and stopped at
ss, the stop that led to the tighter chgtol (doc/failures.rst).
