Design failures
===============

Each entry is a failure met while building the channel, with its cause and the fix. Runs named
"scratch" were hand runs of one block or the cascade with ideal phase sources, outside the
repository; the others are benches of this project.

PMOS source reset parks stage 1 near 0.66 V
-------------------------------------------

The first stage 1 reset its shared source through a PMOS with its gate at vss, so that a kick
below vss could never turn the switch on. With the stage-1 diode current of about 0.6 uA flowing
into the source, the PMOS only held it at 0.66 V, and the stage-1 gates settled at 1.04 V, too
close to vdd for the drain swing (scratch run of stage 1 alone at tt).

Fix: stage 1 resets its source to vss through an NMOS. Its kick is only about 3 nUT, so the
source dips less than 0.1 V below vss. The PMOS park is kept for stages 2 to 4, whose diode
currents are ten times smaller.

Stage 3 starved by the common-mode step of stage 2
--------------------------------------------------

With every source reset to a fixed level and a fixed kick of 0.3 V, stage 2 fired harder than
planned and its outputs fell 0.46 V in common mode. That step cut stage 3 off (gain 1.2), and
stage 4, with almost no step in front of it, fired so hard that its outputs fell 0.83 V (scratch
cascade run at tt). The common mode of each stage depended on the stage before, so the chain had
no stable operating point.

Fix: stages 2 to 4 got a follower phase. While the stage before fires, the stage's source is
released onto a weak NMOS load with its drains held at vdd, so the source follows its own gates
down by the common-mode step. The kick is then only about 4 nUT, measured from where the source
actually is. After the change all four stages amplified at tt, ss and ff, and the stage-4
outputs stayed above 0.7 V at the latch (scratch cascade runs).

NMOS diode switches do not close at ss
--------------------------------------

Stages 2 to 4 park their sources near a PMOS threshold, so their gates settle near 0.8 V, and
0.95 V at ss and 1.08 V. An NMOS diode switch with its gate at vdd has no overdrive there.

Fix: stages 2 to 4 use PMOS diode switches and a PMOS equaliser. Stage 1, whose gates sit near
0.2 V, keeps NMOS switches.

Column impedance in series with the stage-1 diode reset
-------------------------------------------------------

The stage-1 gates are reset behind the 4 pF input capacitors, and the diode current at the end of
the reset (about 0.4 uA) flows through the column's own source impedance. When the diode opens,
the current stops and the column rises by that current times the impedance, which the gate keeps.
In a scratch run with 10 kOhm in the column and an ideal reference, the gate difference jumped
by 5 mV when the diode opened.

Fix for now: the reference input must have the source impedance of the column, so the two steps
cancel. The benches drive ref from a dark reference column (a second bench pixel with a 2 uA
sink), and the port table states the requirement. The residue scales with the mismatch of the two
source impedances, so the offset row is at risk until the stage-1 reset ends with a smaller
current (a bias current at the end of the diode settle, or a longer settle).

Power-down leakage at ff through precharged outputs
---------------------------------------------------

With the precharge on in power-down, each stage output sat at vdd above an off drain switch, and
the vdd pin drew 24.5 nA at ff, 1.32 V, 85 C, against 20 nA for the whole channel (powerdown
bench at ff).

Fix: the precharge is off in power-down. The outputs float and are precharged again in cycle 0
of the first conversion. The same bench then read 16.8 nA at ff.

First conversions wrong after reset
-----------------------------------

The first channel runs read every bit as 1 for the first six to seven conversions. The stage-1
pre-reset pulled the gates up in cycles 0 and 1, and through the 4 pF input capacitors it kicked
the column up by up to 200 mV. The column can only come down at the sink current (2 uA into 6 pF),
so it was still moving while the stage-1 diode settled, and the stored gate difference decayed
only about fourfold a conversion from -117 mV (short channel runs of 12 conversions at tt).

Fix: stage 1 is pre-reset from cycle 19 together with the pixel reset, and its diode settles
from cycle 21 (cycle 24 since the fix below) to cycle 10 of the next conversion, so the column
has settled when the diode opens. The wake-up stretch pre-reset every stage with its diode closed. The bench's
reference column got a column sink of its own that follows the channel's sink enable, as a column
of the same array would. With these changes the stored difference was under 0.2 mV from the
fourth conversion on, and the bits were right from the fifth.

Event memory at ss and ff
-------------------------

At ss and at ff the channel bench read the 700 uV step two conversions after the 20-electron
event as 0, while every other step was right (channel bench at ss and ff, before the fix). A
scratch run at ff with the event moved to conversion 8 showed the memory in stage 1 alone: the
stored gate difference was 1.6 mV one conversion after the event and 0.13 mV two conversions
after it, while stages 2 to 4 stored none. The stage-1 equaliser opened at cycle 21, while the
column was still returning from the pixel reset, and a diode settling in log time follows only
part of a move made while it settles.

Fix: the stage-1 gates stay equalised to cycle 23 and the diode settles from cycle 24. In the same
scratch run the stored difference fell to 0.99 mV and 27 uV, and the channel bench read every bit
right at tt, ss and ff. The memory budget of 10 uV is still not met one conversion after an
event. The bench then followed its event with a 300 uV step, which the memory pushes the safe way;
it now follows it with a 700 uV step and prints the shift (next entries).

Timestep too small at the latch and flip-flop clocks
----------------------------------------------------

Offset sample 7 at tt stopped at 4.83 us with "timestep too small", a final step of 6.25e-21 s and
no node named. So did the random photon sequence at 13.9 us, the noise bench at ss at 6.13 us with
the first cut of the new phase drivers, and, once wire loads and exact clk edges had moved every
time step, offset and ripple sample 6 at tt (both at 11.21 us), offset sample 12 at ss (6.00 us)
and the powerdown bench at ss (4.79 us). Every stop falls on an edge of lat_p (the latch fires) or
of xfer_p (the flip-flop switches), and any change to the deck moved it: 0.3 fF on inner nodes,
gear, another reltol or xmu each let the first case run through.

A copy of the kit's PSP library wrapped to log the Newton iterate at every device evaluation
showed the cause in the tt sample 6 case. In a trial step of 0.28 ns across the onset of
regeneration, the latch nodes went to +12.8 kV and -8.7 kV, and every later attempt at a smaller
step started from that iterate and turned to NaN, until the step was 1e-20 s. The kit's PSP model
has no voltage limiting, so one Newton step across a regenerative edge can run away, and ngspice
does not go back to the last accepted solution before it tries again. The iteration limit (itl4 of
3, 10 or 100) changed nothing. The step was that long because the truncation error never limited
it there. With the default chgtol of 1e-14 C, every capacitor whose charge is below that, which is
every node of the latch, the flip-flop and the phase drivers (about 1 fF at 1.3 V), gets a
tolerance set by chgtol instead of by its own charge. In offset sample 6 at ff the whole latch
decision fell within four accepted time points.

Three things of the bench made the step sizes at these edges depend on the run's history. The
clocks rose through long-L PMOS drivers in about 1.5 ns, so the latch and the flip-flop switched
late in the edge, and the 0.4 x 1.5 um gate of the xfer_p driver kicked xfer_p 70 mV above vdd when
xfer_n rose. The bridges saw a clk crossing only at the next time point, so the sync edges
wandered by up to 2.6 ns from the conversion grid. And d_cosim cut back and ran again every step
that passed a clk edge by more than 1 ns, about 25 times a conversion (read from an instrumented
copy of the co-simulation shim). Finally, the DC operating point of offset sample 2 at ss failed
in gmin stepping, source stepping and ngspice's transient fallback.

Fix:

- chgtol = 3e-16 C, a tighter tolerance than the default. At 1e-15 C the latch decision of the
  same ff sample already spans 26 time points in 2.5 ns, but one of 108 runs still stopped (the
  channel at 1.3 MS/s at ss, at 5.23 us, with the latch output at 3.1 V in the diverged iterate
  after xfer fell), and at 3e-16 C that run goes through. It costs about half again as many
  iterations as the default. 1e-16 C went through as well, but took another 15 % of iterations
  and a whole CI run of 151 CPU-minutes, over the budget of doc/runtime.rst.
- lat_p and xfer_p come from a driver with three minimum-L PMOS in series, which rises in about
  0.4 ns at ff. The powerdown bench at ff reads 17.5 nA, against 16.3 nA with the long-L drivers.
- Every phase net carries an estimated wire load (10 fF for the stage-1 and shared lines, 5 fF for
  stages 2 to 4, 2 to 3 fF for the latch and flip-flop clocks), and every inner node of a device
  stack in the latch, the flip-flop and the phase drivers carries 0.2 to 0.5 fF.
- The bench sets a breakpoint 20 ps after every rising clk crossing, and every bridge that feeds a
  co-simulation has a 10 ps delay, so each edge is seen at its own time and each d_cosim output
  lands inside the first time step after it. The sync edges sit on the grid to better than 1 ps.
- Every bench starts from zero with uic and rst_n asserted.

With everything but the new chgtol, a whole run of the benches still stopped in 5 of 90 mismatch
runs (at tt, ss and ff, all at a latch or flip-flop clock edge). With chgtol = 1e-15 C the same
90 runs completed, and so did the CI benches, the random sequence at three corners and the channel
at 1.3 MS/s at tt and ff (doc/runtime.rst). The other settings are those of the first build
(trapezoidal rule, reltol = 5e-4, xtrtol = 7). The stops are a property of the simulation, not
of the circuit, and a tighter tolerance makes them rarer without a proof that they are gone, so
a stop in a later run should first be tried at a tighter chgtol.

Offset with mismatch, split by mechanism
----------------------------------------

With the kit's mismatch the threshold is far off: mean plus three sigma of 2236 uV at tt in the
`make mc` run before the sink hold (doc/runtime.rst). We took that run's worst tt sample (sample 9,
-1354 uV at chgtol = 3e-16 C) and ran its offset train again in scratch copies of its sign-off
deck with the stage nodes saved. The sink hold later added devices ahead of the channel in the
netlist, so the samples of later runs draw other mismatch and their numbers do not match these. In the last conversion of the search, the input sits at the threshold, so each
stage's output difference at the end of its window, divided by the nominal stage gains of the
channel bench at tt (4.7, 8.0, 8.7 and 6.6), gives what each stage adds, referred to the stage-1
gates:

.. list-table::
   :header-rows: 1

   * - Run (sample 9, tt)
     - Offset (uV)
     - Stage 1 with the column
     - Stage 2
     - Stage 3
     - Stage 4
   * - as built
     - -1354
     - -1047
     - -103
     - -9
     - 9
   * - no mismatch in the bench pixels, both sinks and the bias sources
     - -1214
     - -983
     - -125
     - 13
     - -13
   * - stage-1 pull-up 1 x 0.13 um instead of 0.3 x 1 um
     - -850
     - -575
     - -116
     - 5
     - -4
   * - both
     - -546
     - -431
     - -109
     - -3
     - 3

The stage columns are referred to the stage-1 gates and add up to about 85 % of the offset, which
is referred to the pixel step. The rest lies in the pixel follower's gain and the column's
settling between the diode opening and the fire. Mismatch was switched off with mm_ok = 0, and
the bench devices were moved behind the channel in the netlist with unmatched copies left in their
place, so every channel device kept its own draw (checked on the printed delvto of four devices).

- Stage 1 carries about nine tenths of the offset. Stage 2 adds about 110 uV, and stages 3, 4
  and the latch about 10 uV each.
- The columns (mechanism a of the review) account for 140 uV alone and 300 uV once the pull-up is
  strong.
- The short restart of stage 1 (mechanism b) accounts for 500 uV. The stronger pull-up lifts the
  gates further before they are equalised, and the stored gate difference moves from 8.13 to
  8.55 mV, closer to the pair's threshold difference of 9.52 mV. A 4 x 0.13 um pull-up gives the
  same -850 uV, so the lift is complete at 1 um. The lift costs supply charge through the 4 pF input
  capacitors, about 0.7 uW for every 100 mV at 768 kS/s by estimate (not run), so it cannot
  stay as the fix.
- What is left with both removed, about 430 uV at the stage-1 gates, we take to be stage 1's pair
  strength in its moderate-inversion fire (mechanism c, not split off by a run of its own). It is
  far above the review's estimate of about 90 uV, in a sample whose pair has a threshold
  difference of 9.5 mV.

The correlated double fire of stage 1 was then built to cancel b and c together (next entry).

Offset with the double fire
---------------------------

Stage 1 now fires twice into outputs precharged once, first through crossed drain switches at zero
input and then through straight ones after the pixel transfer, so every static stage-1 term
cancels to the extent the two fires match. We ran bench/offset.sp with 20 samples at tt on scratch
copies of each step (schematic, same seeds, so a sample keeps its draws where only sizes change):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Sigma (uV)
     - Mean + 3 sigma (uV)
   * - before
     - one fire
     - 719
     - 2201
   * - 1
     - double fire as reviewed: fires in cycles 10 and 16, kick from the floating source's settle
       level (190 mV), source pulses in cycles 9 and 14 through a 0.5u/0.5u switch
     - 315
     - 974
   * - 2
     - source switch 2u/0.13u with pulses in cycles 9 and 15, stages 2 to 4 pre-reset in cycles
       28 and 29, stage-2 pair 4u/0.5u; source held one cycle into the settle (89 mV kick)
     - 178
     - 581
   * - 3
     - stage-1 diode opening moved from cycle 8 to cycle 4
     - 152
     - 484
   * - 4
     - Ci 5.5 pF and loads 1.5 pF, stage-2 pair 10u/0.5u, source floating from the first cycle
       of the settle (144 mV kick)
     - 145
     - 437

Attempt 2 with the full kick gave 261 uV sigma. Attempt 3 missed the noise row (101 uVrms at tt,
with a stage-1 gain of 3.1 and 0.29 pC a fire), and attempt 4 is what the design keeps, with 79.7,
88.2 and 98.1 uVrms at tt, ss and ff and 2.93 uW at tt.

We split the worst samples by stage from each conversion of the search: stage k's output against
its input gives its gain and, from the intercept, its own offset, which is referred to the
stage-1 gates through the gains before it.

- Attempt 1, sample 19 (-614 uV): the crossed fire put 9.6 mV on the stage-1 outputs, a static
  term of 2.1 mV at the gates, and the straight fire cancelled it to 93 uV. Stage 2 carried
  340 uV. It settled for only 7 cycles, and two fires of 0.25 V each left its gates 0.5 V below
  their reset level.
- Attempt 2, four samples: stage 1 left at most 32 uV and stage 2 up to 172 uV. The column and
  the reference moved apart by up to 165 uV between the two fires. The settle current stops at the
  diode opening, and the column's step recovers through source impedances that differ by a few
  percent, so fire 1 two cycles later saw part of it and fire 2 none.
- Attempt 3, three samples: the column term fell to 17 uV, stage 1 left 21 to 65 uV, stage 2 68
  to 161 uV and stage 3 up to 40 uV.

A systematic part was checked once without mismatch (attempt 3): 2 uV. Stage 2's own offset did
not shrink when its pair went from 4u to 10u, so it is not its pair's threshold, and its cause is
not found yet. Stage 2 is the largest part left, ahead of stage 1's residue and the load
mismatch times the drop of two fires (finding 29 of the design review), and the row stays open.

Two fires of unequal gain
-------------------------

One conversion after a 20-electron event the stage-1 gates still hold about 1.5 mV (tt) and
1.8 mV (ff) when stage 1 fires, and the double fire should cancel it. It did not: fire 2 converted
the stored difference 8 % (tt) and 11 % (ff) more strongly than fire 1 (3.82 against 4.13 at tt,
4.29 against 4.76 at ff, read from the event conversion of a 14-conversion scratch copy of the
channel bench), and the conversion after the event was shifted by 144 uV at tt and 238 uV at ff
(channel bench with the event followed by a 700 uV step, which read that step as 0 at ff). Fire 2
starts from outputs 0.2 to 0.3 V lower, and the pair's drains followed the outputs, so its current
split followed the drain voltage.

Fix: an NMOS cascode between each transfer device and its two drain switches, with the diode
switches on the transfer devices' own drains. The cascode gate is vcas from a new bias block
(cascode_bias), two long NMOS diodes fed from a mirror of the ibias reference, which sit near the
kit's zero-temperature-coefficient point and give 0.96 V at tt, 1.03 V at ss and 0.80 V at ff
(block run alone with the column sink). We measured the two fires' gains in a scratch deck of the
whole channel whose column and reference are ideal sources: a difference is put on the column
after the stage-1 diode opens and held through both fires, so each fire's gain is the change of
the stage-1 output difference over the gate difference, and what is left after fire 2 is their
difference. Final design, conversions 10 and 6 of the deck:

.. list-table::
   :header-rows: 1

   * - Corner
     - Stored difference (mV)
     - Left by fire 1 (mV)
     - Gain of fire 1
     - Gain of fire 2
     - Fire 2 over fire 1
   * - tt
     - 1.49
     - 5.48
     - 3.684
     - 3.728
     - 1.0121
   * - ss
     - 1.49
     - 3.44
     - 2.304
     - 2.315
     - 1.0048
   * - ff
     - 1.48
     - 6.54
     - 4.405
     - 4.484
     - 1.0179
   * - tt
     - 2.97
     - 11.27
     - 3.788
     - 3.835
     - 1.0125
   * - ss
     - 2.98
     - 7.31
     - 2.452
     - 2.467
     - 1.0059
   * - ff
     - 2.97
     - 13.29
     - 4.480
     - 4.564
     - 1.0187

The ratio is the same for both signs of the difference, and within 0.2 % of these in the first
conversion with a difference (conversion 4, 1.3 us after the start, while vcas still settles from
vdd). So the two fires agree within 1 % at ss, and within 1.2 % at tt and 1.9 % at ff, against 8 to
11 % before. With vcas 0.2 V lower (first version of the bias) they agreed within 1.0 % at tt and
0.1 % at ff, but the transfer devices then fired in triode at ff (below), and a 1u/0.25u cascode
gave 1.1 % at tt and 1.7 % at ff.

We looked at what is left of the mismatch in the same scratch deck:

- vcas from 0.65 to 0.85 V (ideal source) moved the ratio at ff by under 1 %, lower vcas matching
  better.
- Longer drain switches (0.5 um) made it worse (1.023 at ff against 1.016 at 0.13 um), and so did
  wider ones (1.024 with 4 um), while a smaller cascode and 0.5 um switches gave 1.013. Part of it
  is the charge that the cascode's drain node, discharged to vss by the source pulse, takes from
  each output at the start of fire 2, which is proportional to what fire 1 left there.
- Restoring the outputs' common mode before fire 2 with ideal current sources took the ratio from
  1.016 to 1.011 at ff, so the common mode is about a third of it.
- Fire 2 moves about 0.5 % less charge than fire 1 and still converts more of the difference, so it
  runs nearer weak inversion. We did not find why.

Stage-1 gain lost to the cascode at ss
--------------------------------------

The cascode holds the transfer devices' drains near 0.43 V (tt) and 0.51 V (ss) instead of about
1 V, and each fire is cut off by its drain switches after two cycles, before it is complete. The
drain voltage had lent the 4u/0.5u pair some current, so each fire now moved less charge at ss:
0.31 pC instead of 0.37 and 0.35 pC, with a gain to the stage-2 gates of 1.92 instead of 2.34
(noise bench at ss on both designs, 2u/0.25u cascodes). The noise bench then read 101.5 uVrms at
ss, against 88.2 before (81.9 at tt and 93.2 at ff).

Fix: the pair is 8u/0.5u. Each fire moves 0.33 pC at ss, the gain to the stage-2 gates is 2.27,
and the noise bench reads 76.6, 93.2 and 87.8 uVrms at tt, ss and ff (still with 2u/0.25u
cascodes; the final figures are in the README). A 6u/0.5u pair gave 96.0 at ss. The wider pair
costs about 2 % more charge from vdd at tt.

Power-down leakage through the cascode gates
--------------------------------------------

With 2u/0.25u cascodes the powerdown bench read 21.4 nA at ff, against 16.9 nA before. vcas waits
at vdd in power-down, so that it settles from above at the release, and the cascodes' channels
sit near vss, so 1.32 V lies across their gate oxide. A single 2u/0.25u NMOS draws 2.3 nA through
its gate at ff and 85 C in that state (operating point of one device), which is about 4 nA per um2.
With vcas tied to vss and the bias block left out, the same bench read 16.6 nA (scratch copy),
but a vcas held at vss in power-down would have to charge from the 27 nA branch after the release,
which takes several microseconds.

Fix: the cascodes are 1u/0.13u, at a quarter of the gate area. The powerdown bench reads 17.5 nA at
ff, and 16.6 nA with the final design.

Transfer pair in triode at ff
-----------------------------

The first make mc run of the repaired design (1u/0.13u cascodes, vcas from two 0.15u/40u diodes,
the stage-2 source on a 0.15u/5u park, stages 3 and 4 at their earlier sizes) read |mean| plus
three sigma of 310 uV at tt, 610 at ss and 1545 at ff (sigma 96, 203 and 504 uV). Splitting ff
samples 1 (-1170 uV) and 10 (+806 uV) put -1086 and +865 uV in stage 1 with the column. vcas was
0.60 V at ff, and the short cascode's threshold left the transfer devices' drains near 0.24 V,
while their shared source ends each fire near 0.13 to 0.2 V, so the pair fired in triode. There
its current follows its drain voltage, which the cascodes' own threshold mismatch (about 11 mV
sigma for 1u/0.13u) sets apart, and the two fires do not cancel that term. With only the stack
lengthened in those two samples' decks, 0.15u/60u (vcas 0.71 V at ff) gave -314 and +242 uV and
0.15u/80u (0.80 V) gave -258 and +202 uV.

Fix: the stack diodes are 0.15u/80u, which gives vcas 0.96 V at tt, 1.03 V at ss (where the PMOS
mirror runs out of headroom) and 0.80 V at ff, and the drains sit at 0.42 V at ff in fire 1.

The weak stage-2 park at ss
---------------------------

The same run's ss sigma came from stage 2: the split of ss samples 9 (-366 uV) and 2 (+250 uV) put
-392 and +323 uV in stage 2 itself. The 0.15u/5u park, chosen to hold the stage-2 source high at
ff, ends the stage-2 reset at a low current. The two gates start each reset equalised, and their
difference settles towards the pair's threshold difference with the time constant of the gate
capacitance over the pair's transconductance at that current, which is too long for the reset's
11 cycles at ss. Reruns of ss sample 9 with the 80u stack read -342 uV with the 0.15u/5u park and
-166 uV with the earlier 0.3u/0.5u park (0.15u/1u with the 60u stack: -222 uV), and ss sample 20
read -250 uV with the earlier park against -398 uV in the first run. A weaker follower load
(0.15u/30u) with the earlier park kept the stage-2 source at +44 mV at ff, but stage 2 then
hardly fired there: its output step for the same input fell from 3.7 to 0.7 mV.

Fix: the stage-2 source keeps its earlier park (0.3u/0.5u). At ff its gates stay at 76 mV or more
through stage 2's window, and its source is kicked to about -93 mV, as in the double-fire build
(scratch copy of the channel bench, 14 conversions). The source below vss at ff is not mended and
is listed in signoff/pending.

Longer L lowered the threshold, and short L raised the offset
-------------------------------------------------------------

To end the stage-3 and stage-4 diode resets above about 4.5 UT of Vgs at ff we first lowered their
W/L by lengthening them (0.4u/1.2u and 0.3u/2.5u). They ended at 3.5 and 2.9 UT, no better than
before, because in this kit a longer NMOS has a lower threshold: a diode at 1 nA sits at 130 mV
of Vgs for 0.15u/0.13u and at 21 mV for 0.15u/1u at ff and 85 C (operating points of one device).

Short pairs (stage 3 0.3u/0.2u, stage 4 0.2u/0.15u) did end the resets at 5.6 and 6.1 UT at ff,
but the offset bench by make mc then read a sigma of 115 uV at tt (20 samples) and 274 uV at ss
(samples 1 to 10, stopped there). Rerunning ss sample 3 (+418 uV) with the stage nodes saved and
splitting it by stage (the input at which each stage's output difference crosses zero, fitted
over the search conversions within 300 uV of the threshold) gave stage 1 with the column -2 uV,
stage 2 +75 uV, stage 3 +308 uV and stage 4 with the latch +37 uV. A 0.3u/0.2u pair has a
threshold sigma of about 16 mV and the kit's absolute W and L mismatch gives it a few percent of
current-factor mismatch, which the reset does not store, because stage 3 fires at another current
density than it settles at.

Fix: stages 3 and 4 keep their earlier sizes (0.5u/0.5u and 0.3u/0.5u), whose resets end near
3.5 and 2.9 UT at ff and store all but a few percent of a threshold difference that is three times
smaller. Stage 2 is 2u/3u, which ends its reset at 5.0 UT at ff on its earlier park (scratch copy
of the channel bench, 14 conversions, final design).

Offset with matched fires (fifth attempt)
-----------------------------------------

The repaired design (cascoded stage 1 on vcas from cascode_bias, stage-1 pair 8u/0.5u, stage 2
2u/3u on its earlier park, stages 3 and 4 at their earlier sizes) was run by `signoff sim -j 5
bench/mc.toml offset --corner tt,ss,ff` with the 20 locked samples a corner (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (uV)
     - Sigma (uV)
     - Mean plus three sigma (uV)
     - Lowest and highest sample (uV)
     - Before (double fire, no cascode)
   * - tt
     - -22
     - 88
     - 286
     - -202, +106
     - 437
   * - ss
     - -21
     - 116
     - 369
     - -250, +154
     - 456
   * - ff
     - -40
     - 161
     - 524
     - -378, +174
     - 684

Together with the first run of this repair (the triode pair at ff and the weak stage-2 park,
above), this is the fifth recorded attempt. The row is still missed.

We ran the 20 ff decks again with the stage nodes saved and split each sample by stage: the input
at which each stage's output difference (stage 1 at the end of cycle 18, stage 2 of cycle 21,
stage 3 of cycle 24) crosses zero, fitted over the search conversions within 300 uV of the
sample's threshold, and the rest of the threshold for stage 4 and the latch. Sigma over the 20
samples, referred to the input:

.. list-table::
   :header-rows: 1

   * - Part (ff)
     - Sigma (uV)
     - Before (review of the double fire)
   * - stage 1 with the column
     - 116
     - 146
   * - stage 2 itself
     - 63
     - 177
   * - stage 3
     - 78
     - 79 (stages 3, 4 and latch)
   * - stage 4 with the latch
     - 51
     -
   * - total
     - 161
     - 223

Stage 2, reset out of triode, fell from 177 to 63 uV. Stage 1 fell less, and stages 3 and 4
are now as large as stage 2. What bounds the double fire:

- The load capacitors. Each 1.5 pF load (1005 um2 of cmim) has a mismatch of 0.032 % sigma, 0.045 %
  between the two, and both fires take the outputs' common mode down by 0.37 V at tt, 0.20 V at ss
  and 0.55 V at ff (scratch channel runs). That leaves 165, 87 and 245 uV sigma on the stage-1
  outputs, or about 48, 38 and 63 uV at the input with stage-1 gains of 3.4, 2.3 and 3.9. At ff
  this term alone is 189 uV at three sigma, over the row. It falls only with the square root of
  the load area, while the charge of a fire, and so the power, grows with the load for the same
  gain, so the double fire cannot meet 150 uV at ff within 3 uW with these loads. This is a hand
  estimate from the kit's capacitor mismatch, not a split run.
- Stage 1 with the column holds about 95 uV more than the load term (116 uV in all). The fires
  still differ by 1.8 % at ff, which leaves 1.8 % of stage 1's own static term (its threshold
  difference of about 2.8 mV sigma at its gates), about 50 uV.
- Stages 3 and 4 with the latch give 93 uV together. Stage 3 stores its threshold difference on a
  reset that ends near 3.5 UT of Vgs at ff, which leaves a few percent of about 11 mV sigma, and
  fires at another current density than it settles at. Shorter stage-3 and stage-4 pairs, which
  end their resets above 5 UT, raised the offset (entry above).

A sixth attempt would start from the load term and stages 3 and 4, after the rest of the
specification stands.

The offset run of the matched fires
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fires were then matched within 1 % with 0.25u/0.5u cascodes, and stages 2 to 4 were parked
from vpark (entries below). The same make mc run on that design (commit f1acea9, schematic, 20
locked samples a corner) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (uV)
     - Sigma (uV)
     - Mean plus three sigma (uV)
     - Lowest and highest sample (uV)
   * - tt
     - +27
     - 86
     - 285
     - -134, +206
   * - ss
     - +62
     - 129
     - 449
     - -114, +406
   * - ff
     - +30
     - 181
     - 575
     - -370, +366

This belongs to the fifth attempt, and the row is still missed, worse than before at ss and ff.
The 20 ff samples, rerun with the stage nodes saved and split as above:

.. list-table::
   :header-rows: 1

   * - Part (ff)
     - Sigma (uV)
     - Before the match and the park
   * - stage 1 with the column
     - 133
     - 116
   * - stage 2 itself
     - 102
     - 63
   * - stage 3
     - 46
     - 78
   * - stage 4 with the latch
     - 14
     - 51
   * - total
     - 181
     - 161

Stages 3 and 4 now end their resets higher above their thresholds and fell to less than half.
Stage 2 rose, because its reset stores a few percent less of its threshold difference with the
higher park (entry on reset storing below), and stage 1 rose a little, which fits the transfer
devices starting each fire at ff in triode behind the narrow cascodes, where their cascodes'
threshold mismatch reaches the output (design review, finding 55). Matching the fires did not by
itself lower the offset, so what stage 1 leaves is not set by the match at ff.

Fires still apart with the short cascode
----------------------------------------

With the 1u/0.13u cascodes the two stage-1 fires still converted a stored difference 1.2 % (tt)
and 1.8 % (ff) apart, against 1 % wanted. We swept the cascode size in the scratch fire deck
described above (a difference of 2.97 mV held on the column, conversion 6):

.. list-table::
   :header-rows: 1

   * - Cascode
     - Gain of fire 1 at ff
     - Fire 2 over fire 1 at ff
     - Fire 2 over fire 1 at tt
   * - 1u/0.13u
     - 4.480
     - 1.0187
     - 1.0125
   * - 1u/0.5u
     - 4.516
     - 1.0156
     - 1.0111
   * - 1u/1u
     - 4.396
     - 1.0126
     - 1.0095
   * - 0.5u/0.5u
     - 4.335
     - 1.0134
     - 1.0096
   * - 0.5u/1u
     - 4.018
     - 1.0073
     - 1.0083
   * - 0.3u/0.6u
     - 3.960
     - 1.0066
     - 1.0083
   * - 0.25u/0.5u
     - 3.943
     - 1.0061
     - 1.0083
   * - 0.3u/1u
     - 3.384
     - 1.0016
     - 1.0074
   * - 0.3u/2u
     - 2.239
     - 0.9919
     - 1.0054

A longer cascode of the same W/L matched the fires little better, while every cascode that
matched them within 1 % also lost stage-1 gain at ff. With the 0.25u/0.5u cascode and vcas forced
by an ideal source, 0.95 V at ff gave a gain of 4.280 and a ratio of 1.0127, and 1.10 V gave 4.468
and 1.0170. So the match follows how far the cascode's Vgs pulls the transfer devices' drains
down early in each fire, more than the cascode's own output conductance, and we did not find a
size that keeps the full gain.

Fix: the cascodes are 0.25u/0.5u, the gate area of 1u/0.13u. The two fires of the final design
(same deck, with the stage 2 to 4 parks below) agree within 1 % at every corner, with up to 10 mV
left on the outputs by fire 1:

.. list-table::
   :header-rows: 1

   * - Corner
     - Stored difference (mV)
     - Left by fire 1 (mV)
     - Gain of fire 1
     - Gain of fire 2
     - Fire 2 over fire 1
   * - tt
     - 1.49
     - 5.52
     - 3.716
     - 3.749
     - 1.0090
   * - tt
     - 2.97
     - 10.65
     - 3.581
     - 3.610
     - 1.0083
   * - ss
     - 1.49
     - 3.82
     - 2.564
     - 2.578
     - 1.0052
   * - ss
     - 4.18
     - 9.93
     - 2.377
     - 2.388
     - 1.0044
   * - ff
     - 1.48
     - 5.96
     - 4.020
     - 4.043
     - 1.0057
   * - ff
     - 2.97
     - 11.70
     - 3.944
     - 3.970
     - 1.0066

The channel bench's event shift fell from 28.0, 6.8 and 53.2 uV to 18.9, 4.4 and 22.8 uV at tt,
ss and ff (README). The powerdown bench read 17.5 nA at ff with these cascodes, against 16.6 nA,
because a 0.25u/0.5u NMOS leaks 0.77 nA through its gate at ff and 85 C over a channel at vss, and a
1u/0.13u one 0.30 nA (single-device operating points, design review finding 52).

Noise at ff with the narrow cascode
-----------------------------------

The cascode change alone took the noise bench at ff from 93.0 to 99.6 uVrms, inside the row by
0.4 uVrms. The gain from the input to the stage-2 gates fell from 4.15 to 3.47, and the later
stages' share rose from 57.3 to 67.2 uVrms. The largest later term was stage 2's own partition
noise, because stage 2 moved only 37 fC a fire at ff against 73 fC at tt (next entry).

Fix: the new park level of stages 2 to 4 (next entry) roughly doubles stage 2's charge at ff. The
noise bench reads 79.5, 95.5 and 88.6 uVrms at tt, ss and ff with the final park.

Stage sources below vss and a starved stage 2 at ff
---------------------------------------------------

Stages 2 to 4 parked their sources one PMOS threshold above vss while their gates were reset, so
the gates settled at that level plus the pair's Vgs, and both fall at ff (0.61 V at the end of the
stage-2 reset at ff against 0.75 V at tt), while the stage-1 outputs fall furthest there over the
two fires (0.52 V against 0.34 V at tt). In a scratch copy of the channel at ff the stage-2 gates
ended at 0.11 V, the stage-2 follower took the source to the gates' level, and the kick then
took it to -88 mV. Stage 2 fired from a Vgs of about 0.2 V and moved half its tt charge, and the
stage-4 gates fell to -0.17 V, where stage 4 hardly fired. With the park PMOS's gate pulled to an
ideal 0.55 V at ff instead of vss, the stage-2 source stayed above 0.17 V and stage 2's charge
doubled.

Fix: each park is a short PMOS switch in series with a PMOS whose gate is a static level, vpark,
from a new bias block (park_bias). vpark sits a PMOS and three NMOS Vgs below vdd on a 13 nA
mirror of ibias, so it rises at ff and at high supply and rests near vss at ss with 1.08 V,
where the parks are what they were (vpark itself was not printed by any run). A first version with two NMOS diodes put vpark at 0.57 V at
ff and lost part of the reset (next entry but one). With three, the lowest stage-2 gate or source
level in stage 2's window is 0.032, 0.205 and 0.032 V at tt, ss and ff (channel bench), and stage
2's gain at ff is 7.0 against 5.0 with the earlier park. The stage-3 and stage-4 sources are still
kicked below vss at the edge of their kicks at every corner, down to -0.15 and -0.26 V, and come
back above vss within half a cycle, and the stage-4 gates reach 0.11 V at ff (scratch fire deck,
conversions 4 and 6).

Power-down current of the park level
------------------------------------

The first park_bias held vpark at vss in power-down with the stack still tied to vdd, and the
powerdown bench read 1280 nA at ff. With a header on the stack it read 44.8 nA when the mirror's
drain followed vpark to vss, because the 0.15u/100u mirror device then has ibias, floating up in
power-down, over a channel at vss, and its 15 um2 of gate leak about 25 nA at ff and 85 C.

Fix: in power-down a PMOS holds the mirror's drain at vdd, a stacked NMOS pair isolates it from
vpark, and the header is three PMOS in series. The powerdown bench reads 19.1 nA at ff, against
17.6 nA with vpark an ideal source at vss (scratch copies), and 2.3 and 1.7 nA at tt and ss. About
1 nA of the block's share is not explained by the operating points of its devices.

Reset storing lost to a high park
---------------------------------

With vpark two NMOS thresholds below vdd less a PMOS, the stage-2 gates reset to within 0.17 V of
vdd at ff, and the one-cycle pre-reset of cycle 28 lifted them only about 65 mV above that level,
because its 0.15u/2u PMOS has little drain voltage left there. The diode reset then drops the gates
by only that much, and a pair stores its threshold difference to within about exp(-drop/nUT). We
measured it in the scratch fire deck with a 2 mV source in series with one stage-2 gate (a pure
threshold difference), as the stored gate difference at the end of the reset and the stage-2
output difference after its fire at zero input:

.. list-table::
   :header-rows: 1

   * - Stage 2 (fire deck)
     - Stored at ff
     - Stored at tt
     - Output at ff (mV)
     - Output at tt (mV)
     - Supply current at tt (uA)
   * - earlier park, 0.4 pF coupling
     - 95.0 %
     - 94.8 %
     - -0.60
     - -0.83
     - 2.399
   * - two NMOS diodes, 0.8 pF coupling
     - 70.5 %
     - 81.1 %
     - -4.46
     - -3.03
     - 2.394
   * - the same with a 0.3u/0.5u pull-up
     - 89.2 %
     - 94.5 %
     - -1.66
     - -0.90
     - 2.569
   * - the same with 0.4 pF coupling
     - 93.1 %
     - 96.0 %
     - -1.07
     - -0.67
     - 2.491
   * - three NMOS diodes, 0.8 pF coupling
     - 83.4 %
     - 86.9 %
     - -2.52
     - -2.10
     - 2.379
   * - three NMOS diodes, 0.4 pF coupling
     - 92.6 %
     - 94.5 %
     - -1.13
     - -0.90
     - 2.368
   * - the same with a 0.2u/1u pull-up
     - 95.3 %
     - 96.2 %
     - -0.75
     - -0.63
     - 2.471

The 0.8 pF coupling capacitors had taken the noise bench to 75.3, 90.0 and 82.0 uVrms at tt, ss
and ff, because the kT/C of the stage-2 gate reset is the largest later term at ss. A stored
fraction costs gate charge in proportion to the gate capacitance, and a stronger pull-up costs
about 0.1 uW at tt, which the power row does not have.

Fix, in part: vpark is three NMOS thresholds below vdd less a PMOS, the coupling capacitors stay at
0.4 pF and the pull-up at 0.15u/2u. With the planted difference stage 2 stores 92.6 and 94.5 % at
ff and tt, against 95.0 and 94.8 % with the earlier park. The offset split at ff still puts 102 uV
sigma in stage 2 against 63 uV before (fifth attempt, above), so the planted 2 mV does not show
all that the park changed for stage 2, and the stored fraction stays open.

Wake-up at the fast crossings with the sink hold
------------------------------------------------

The first version of the sink hold left the output gates floating in power-down, where the footers
keep the sink off. At 85 C they drifted to 0.43 V over the 20 us of power-down, above their
operating point of 0.32 V, and at the release they shared that charge with the clamped diode
side. Both sinks started with a large current, and the column and the reference settled apart, by
up to 1.85 mV ten cycles after the release (scratch run of the wake-up bench at ff, 1.08 V, 85 C,
with the nodes saved). Stage 1 stored part of that settling, and the first conversion after a
release read the 700 uV step as 0 at ff with 1.08 V and at ff with wcs passives, which the
wake-up bench scores as 7.26 us. The same bench without the hold read 2.04 us at ff with 1.08 V,
and a scratch sequencer that gave the first conversion the whole stage-1 diode settle did not help.

Fix: two stacked NMOS clamp the output gates to vss in power-down, so they start from zero with
the diode side. The stack keeps the leakage off the held gates at ff. The wake-up bench reads
2.04 us at both crossings again (bench/crossings.toml).

Threshold moved by the time step
--------------------------------

The same offset sample read -107 uV in the first build and -238 uV with the wire loads, -210 uV
with a tighter reltol and -225 uV with a pulse clock whose edges are breakpoints (scratch runs of
offset sample 3 at tt). A sample also moved by 64 uV when a disabled ripple source was added to the
deck. The threshold depends on the phase timing at the nanosecond scale, and the sine clock put
the phase edges up to a time step late, a different amount in every run. With exact clk edges the
truncation error is what is left: tightening the truncation tolerance fourfold (xtrtol = 1.75)
moved samples 1, 2, 3 and 6 by 19, 5, 70 and 5 uV, and tightening only the Newton tolerance
moved sample 3 by 4 uV (scratch runs with the pulse clock). We keep xtrtol = 7, because the tighter
tolerance costs about half as much CPU again (53,012 against 35,699 iterations for 12
conversions), and take the threshold figures to carry a numerical error of this size. The offset
design should show its samples at the tighter tolerance once.

Gear integration misreads bits
------------------------------

With method = gear the 12-conversion run at tt read the last four 300 uV steps as 1 and took
twice the iterations of the trapezoidal rule (scratch run). The trapezoidal rule stays.

First conversions wrong after a long power-down
-----------------------------------------------

In power-down and in reset every switch on the stage-1 gates is off, and the gates leak to vss
(about 1 mV above it at the DC operating point), while the column rises to where its follower
takes it with the sink off (0.99 V at tt with the diffusion at its reset level). The wake-up
stretch gave the gates one pull-up cycle, and the diode settle can only bring them down to their
transfer point. At tt they sat at -0.125 V before the first fire of conversion 0 and rose by about
0.1 V a conversion, so stage 1 had almost no gain for four conversions, and conversion 1 read its
300 uV step as 1 with valid high (scratch deck started from the DC operating point with pd high,
main at 581dd5b). The benches had missed it because each started from zero or held pd for 20 us.

The input capacitor is what makes it slow. To bring the gates back to their operating level
against the column, about 2.7 pC must flow into each gate node, and the same charge lifts the
column, which only the 2 uA sink can pull down again (about 1.3 us). We tried three fixes, each on
scratch decks of the whole channel started from the DC operating point of a long power-down:

- A clamp ahead of the old stretch, six cycles with the pull-up, equaliser and diode on and the
  source at vss. The pull-up lifted the column by 0.18 V along with the gates. Conversion 1 still
  read wrong at tt, and conversions 1 and 3 at ss, with the gates at -0.011 and -0.072 V before
  the first fire of conversion 0.
- The clamp with a boost branch on the sink's mirror gate (4.2u/3u, on while hold and lift are
  both high). tt and ff read right from conversion 0, and ss read conversion 1 wrong. The column
  fell at about 1.1 V/us, under half the rate that the branch was sized for. The mirror gate
  starts from vss after power-down and is charged by ibias alone, which we take to be the reason
  (the gate was not probed).
- The clamp with a boost device switched by lift and hold (0.3u/2.4u, 10 to 18 uA), eight clamp
  cycles, two cycles with the diodes alone while the column recovers, then cycles 19 to 31 of the
  table. Every start read right at tt and ff, but at ss the release with the pixels left unreset
  read conversion 0 wrong (7.52 us in the wake-up bench). The pull-up gives only about 6 uA at ss,
  and the gates were at 0.135 V before the first fire instead of the 0.25 to 0.3 V they settle to.

Fix: the third, with ten clamp cycles. The first correct bit now comes 2.40 us after the release
at every corner and at the eight crossings of bench/crossings.toml, from a long reset, from a long
power-down with the pixels held in reset or left unreset, and after the eight 20 us power-downs
(wake-up bench, doc/runtime.rst). The wake-up bench now starts from those DC operating points, so
the row holds the case.

First conversions wrong with the reference column on a sink of its own
------------------------------------------------------------------------

The wake-up clamp's boost sat in the channel's sink, on col alone, and the benches gave the
reference column a sink that followed the channel's own enable, hold and lift lines, which no user
of the macro can reach. With the reference column on a 2 uA sink switched by pd alone (the same
column_sink cell on its own 1 uA source, harness ref_sink = 1), conversion 0 read wrong with valid
high: after a long power-down with the pixels held in reset (wake-up start 3) at tt (bits 0 0 1 0
1 against 1 0 1 0 1) and ss (0 0 0 0 1), and after a long reset (start 4) at ff (scratch reruns of
the assembled wake-up deck on the circuit of commit df51899). At tt the boost left col at 0.476 V
at the end of the clamp, while ref rose to 1.055 V, and in conversion 0 the two stage-1 gates stood
300 mV apart. We tried three changes, each on reruns of the assembled deck from start 3:

- The boost moved to a cell of its own, wake_boost, with the same branch on col and on ref. Both
  columns now left the clamp 2 mV apart at tt, but conversion 0 still read wrong in start 3 and
  in start 4 at tt, ss and ff. The channel's sink holds its output gates from cycle 4 of each
  conversion. In conversion 0 the columns were still falling from the replay (38 mV from cycle 0
  to cycle 4 at tt, against a rise of 4 mV in conversion 1), and the held gates stood 2.5 mV below
  the mirror gate (0.4 mV in conversion 1). col then settled towards its lower current through
  both fires, and col - ref moved by +0.11 mV from cycle 10 to cycle 16, where the 700 uV step
  against the 500 uV reference should move it by -0.2 mV. With the reference sink held like the
  channel's (start 1), both currents moved alike and col - ref moved by -0.17 mV.
- The boost ended 2 or 4 cycles before the clamp (its gate switched by time in a scratch deck, tt).
  The columns left the clamp higher, and conversion 0 still read wrong, with the same fall of the
  columns in its cycles 0 to 8.
- A capacitor on the sink's held output gates (scratch, tt). 1 pF read right, but left col 1.8 mV
  above ref and the stage-1 gates 17.6 mV apart in conversion 0. 3 pF slowed the sink's start so
  that col stood 68 mV above ref in conversion 0, and the bits read wrong.

Fix: the boost on both columns (the first change), and the sink's output gates follow its mirror
gate through the wake-up stretch and conversion 0, until valid rises, so the channel's sink and a
reference sink that is never held settle alike. A NAND of the dio1 line and valid in the phase
drivers makes that line (track_p), and the benches' reference sink follows it. In the scratch
deck with the same line made by time, col - ref moved by -0.235 mV between the fires of conversion
0 at tt. Every release of the wake-up bench, now fourteen in six starts, reads right from
conversion 0 at tt, ss and ff, the worst first correct bit 2.40 us after its release (doc/runtime.rst).
The NAND and the boost on ref add 0.21 and 0.17 nA to the power-down current at ff (19.5 nA).

Conversion 0 noisier than the row
---------------------------------

The fix above kept the sink's output gates following its mirror gate through conversion 0, so the
noise of the mirror side was sampled once at each fire and did not cancel. The noise bench, which
now scores conversion 0 after its own release of rst_n with the sink's hold lines as the
transient shows them, read 102.6, 118.9 and 109.5 uVrms at tt, ss and ff (signoff sim on commit
1777d7b, schematic), against 100. Holding the gates in conversion 0 as in every later conversion
takes that noise out, but conversion 0 must still read right against a reference sink that is
never held. We tried three changes:

- The sink as it was, held in conversion 0 from cycle 4 by the dio1 line alone (scratch reruns of
  the assembled wake-up deck, start 3). Conversion 0 read wrong at tt and ss (bits 0 0 1 0 1). The
  upper output devices share the held node with the lower ones, and their gate-drain and
  gate-source capacitances make the held gates follow col by about a tenth: in a scratch deck of
  the sink alone the held current moved by 2.3 uS times a step of col. In conversion 0 the
  columns still fall after the pixel reset ends in cycle 1 (8.8 mV from cycle 4 to cycle 10 at
  tt), and the held gates ended 2.5 mV below the mirror gate (0.4 mV in conversion 1). A
  half-width hold switch, and a dummy switch that took the hold step away, still read wrong at tt
  and ss, with the held gates 1.1 mV lower by fire 1.
- Only the lower, current-setting devices held, on 0.4 pF to vss, with the wide upper ones on the
  mirror gate. The held current moved by 47 nS times col, and all fourteen releases read right
  from conversion 0 at tt, ss and ff (scratch reruns). But the noise row read 87.3, 101.2 and
  95.0 uVrms (signoff sim, schematic): on their own node the held gates no longer follow the
  lower devices' noise through the upper devices' gate-source capacitance, so that noise reaches
  col in full (sampled current noise of the sink alone at ss, scratch .noise: 1.37 nA before,
  1.65 nA after).
- The same, with a resistor under each side of the mirror (rhigh, 82 kOhm under the reference and
  two in parallel under the output at tt) to degenerate the current-setting devices, and the
  mirrors of the cascode bias and the park level standing on the reference's foot (ref_src), so
  they keep the reference's gate-source voltage while the mirror gate rises by the drop. The noise
  fell to 82.3, 97.1 and 91.8 uVrms, but at ss the mirror gate now sat at 0.56 V, which the NMOS
  hold switch passed at about 1.5 MOhm: the held gates still stood 25 mV low at the start of
  conversion 0, and starts 3 and 5 read wrong at ss (wake-up bench, signoff sim).

Fix: the third, with two more changes. The hold switch is a transmission gate (0.6 um NMOS and
PMOS, about 150 kOhm at ss; its PMOS takes the dio1 line through one more driver, dio1_n). With it
alone, start 3 still read conversion 0 wrong at ss: the degenerated mirror gate, loaded by the
2 x 20 um / 3 um upper devices, was still 4.7 mV below its level at the hold in cycle 4. The upper
devices and the reference's upper device are now 6.7 um / 1 um (the same W/L), and every release
reads right from conversion 0 (scratch reruns of starts 3 and 5 at tt and ss, then the wake-up
bench at tt, ss and ff). The NAND that kept the sink following until valid is gone: the sink
holds in every conversion from the stage-1 diode opening until it closes, and follows in the
wake-up stretch while that diode is closed. The resistors first sat below the footers, where they
floated in power-down, and at the crossing ff_cold the release after a long power-down stopped
with a time step too small 3 ns after the release; with the footers above them it reads right
(scratch rerun of start 1).

What the fix costs: the sink's compliance (1 % below 2 uA) rises to 0.30, 0.29 and 0.33 V at tt, ss
and ff in a scratch deck of the sink alone (0.23 V at ss before), over the plan's 250 mV; the
column at ss sits 0.41 V, 120 mV above it. ibias sits about 0.1 V higher (0.48 V at tt, 0.57 V at
ss). The park level's mirror now stands on the sink reference's foot, so where its stack runs out
of headroom, at tt and ss, vpark rests about 0.07 and 0.10 V higher than before (0.11 and 0.12 V at
2.9 us in the noise deck, against 0.04 and 0.02 V); at ff it is unchanged (0.34 V). The offset
bench (make mc) was not run on this design.

Bench and simulator failures
----------------------------

These cost time but were not faults of the circuit.

- Two d_cosim instances in one deck crashed ngspice when both asked for the same irreversible
  place. The bench controller now takes place 2.
- With that fixed, the bench controller read the sequencer's outputs: ngspice opens every d_cosim
  library with RTLD_GLOBAL and every vlnggen build defines the same Verilator classes. Both
  libraries are now relinked so that they export Cosim_setup alone (scripts/cosim_relink.sh).
- The full channel bench stopped with "timestep too small" at 19.2 us with method=gear and
  reltol=1e-3, and at 25.6 us with method=trap at the same tolerance. With reltol=5e-4 the
  trapezoidal runs of the channel bench went through at tt, ss and ff, and that is what the
  configuration uses. The cause is described above under "Timestep too small at the flip-flop's
  clock edge".
- XSPICE sets trtol to 1 in any deck with a bridge, and a pulse clock sets four breakpoints a
  period. The configuration sets xtrtol=7 and the benches use a sine clock, which together cut the
  CPU time of a conversion by about half.
- Bridges from the sequencer built of d_to_real and real_to_v, which set no breakpoints, were
  tried to save time points. The 12-conversion run misread most bits and stopped at 7.39 us
  (scratch run at tt), so the dac_bridge stays.
- A second transient in one ngspice session (alterparam, reset, tran) gave the same analog
  waveforms as a session of its own up to the first conversion, and then every bit read 1 (scratch
  wake-up deck at tt). The co-simulated models keep their state across the reset while their
  bridges start again. The wake-up bench therefore runs each start in its own session, the later
  two from its post step (bench/wakeup_starts.sh).
- A figure that a post step prints replaces the deck's own figure of that name, so the post step
  passes the deck's wake_us on with its own.
- The wake-up deck's operating point at ss converged only through ngspice's transient fallback.
  The state it left was close to a converged one (stage-1 gates 4.4 mV above vss, the column at
  0.841 V against 0.838 V), and a 1 TOhm shunt on every node (rshunt) lets the operating point
  converge there, so the deck sets it.
