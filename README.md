# Poira column readout channel

Poira is one column of the readout of a photon-counting quanta image sensor on IHP SG13G2. Every
row time (1.302 us at 768 kS/s) it decides whether its column fell by more than half of a 1 mV
photoelectron step, and it holds that bit for the row logic. It runs from the shared 1.2 V supply
(1.08 to 1.32 V, 0 to 85 C), has a power-down pin, and wakes up in a fixed number of clock cycles.

The signal path is fully differential. The column and a reference each pass a 4 pF DC-blocking
capacitor into four charge-transfer amplifier (CTA) stages with a gain of about 4 to 9 each, and a
StrongARM latch resolves the amplified difference into a pseudo-static flip-flop. Each stage stores
its own threshold on its input capacitors every conversion. Stage 1 then fires twice into outputs
that are precharged once: first through crossed drain switches before the pixel transfer, then
through straight ones after it, so its outputs keep the difference of the two fires and whatever
stage 1 adds by itself (the rest of its stored threshold, its memory of the last conversion, the
kT/C of its gate reset) cancels. Both fires must convert that stored difference alike, so each
stage-1 transfer device has an NMOS cascode, whose gate (vcas) comes from two long NMOS diodes fed
from a mirror of ibias. The drains then sit at the same voltage in both fires whatever fire 1 left
on the outputs. Stages 2 to 4 park their shared sources a PMOS threshold above vpark while their
gates are reset. vpark, from a second small bias block, sits a PMOS and three NMOS Vgs below vdd,
so the gates reset higher at ff and at high supply, where the stage before drops its outputs
furthest; at tt and ss, where that stack runs out of headroom, it rests at about 0.11 V, on the
foot of the sink's reference devices. Stage 2 ends its diode reset above 5 UT of Vgs at every
corner, out of triode. In a scratch run it stored 92.6 % (ff) and 94.5 % (tt) of a threshold
difference planted on it. A cascoded NMOS sink biases the pixel source follower. The gates of its
current-setting devices are held on 0.4 pF from the stage-1 diode opening until that diode closes
again, in every conversion including the first after a release, so the noise of its reference side
drops out of the two fires. Its upper devices stay on the mirror gate, so the held current barely
moves with col, and resistors under both sides of the mirror degenerate it, which lowers its noise.
A SystemVerilog sequencer makes the phases from the row clock.

A long power-down or reset lets the stage-1 gates leak to vss while the columns rise with their
sinks off, and a diode reset can only settle the gates from above. After a release of pd or rst_n
the sequencer therefore first pulls the stage-1 gates onto their diodes for ten cycles, with their
source at vss, while a boost branch on each of col and ref (wake_boost) pulls another 10 to 18 uA
to bring both columns down, whatever sink the reference column has. The diodes then hold the gates
alone for two cycles, and the end of a conversion (cycles 19 to 31) is replayed with no fire, latch
or transfer. The first conversion therefore starts from the state of every later one, whatever
level the gates had leaked to, and its bit comes 2.40 us after the release.

```
 pixel (bench)        +------------------------------ poira_column --------------------------------+
      |               |                                                                              |
 col -+-----[Cb 4p]---+-> CTA1 --> CTA2 --> CTA3 --> CTA4 --> strongarm --> psff ---------> dout    |
      |               |    |        |        |        |                                              |
 ref -+-----[Cb 4p]---+----+   (each stage: NMOS pair on a shared Ci, drain switches, precharge)     |
      |               |                                                                              |
   sink <- ibias      |   phase_drivers <-- poira_seq (clk, rst_n, pd) --> valid, sync               |
                      +------------------------------------------------------------------------------+
```

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.2 V, shared by the analog blocks, the phase drivers and the sequencer |
| col | inout | column line, 0.3 to 1.0 V; the sink pulls 2 uA from it, within 1 % down to 0.30 V at tt, 0.29 V at ss and 0.33 V at ff (a scratch deck of the sink alone) |
| ref | in | reference column; it must have the source impedance of col: a dark column with its own 2 uA sink, which must be on while pd is low (a sink switched by pd alone will do) and which needs no wake-up boost, because the channel pulls that from ref itself |
| ibias | in | 1 uA into the sink's diode, which also sets the cascode bias (about 40 nA from vdd at tt) and the park level (about 13 nA); the pin sits at about 0.48 V at tt, 0.57 V at ss and 0.39 V at ff; disconnected in power-down, so a bias source left on carries no current |
| clk | in | row clock, 32 cycles a conversion (24.576 MHz at 768 kS/s) |
| rst_n | in | sequencer reset, asynchronous assert, synchronous release; hold it low until vdd is within 1.08 to 1.32 V |
| pd | in | power-down, active high, takes effect without a clock edge. The row logic must hold the pixels in reset while pd or rst_n is asserted and until the first sync; then every bit reads right from conversion 0 (wake-up bench). Pixels left unreset through a long power-down read the first conversions wrong with valid high, even when reset once in the wake-up stretch (scratch runs, below) |
| dout | out | bit of the last conversion, 1 when the column fell by more than the reference |
| valid | out | low through the wake-up stretch and conversion 0, high from conversion 0's bit (2.40 us after a release) on, which the wake-up bench reads right after every one of its releases |
| sync | out | one clk pulse in cycle 0 of each conversion; the row logic transfers in cycle 12 and resets the pixel in cycles 19 and 20 |

## Results

Every figure below is from the schematic (hand-written netlists with estimated wire loads). CI
measures the first six rows with `signoff run`; the offset and ripple rows come from `make mc`
at each corner (bench/mc.toml). The figures name the runs recorded in doc/runtime.rst. Nothing
is drawn or extracted yet.

| Row (specification) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, bits wrong of 100 | 0 | 0 | | | met |
| decisions, bits wrong of 100 | 0 | 0 | 0 | 0 | met |
| active_power | 3 uW at tt | 2.90 uW | (1.88) | (4.04) | met |
| powerdown, vdd + ibias + col + ref | 20 nA | 2.30 nA | 1.60 nA | 18.9 nA | met |
| wakeup, worst of fourteen releases | 2.6 us | 2.40 us | 2.40 us | 2.40 us | met |
| noise of the channel, estimate, worse of conversion 0 and later | 100 uVrms | 80.5 | 95.0 | 89.9 | met |
| offset, mean + 3 sigma of 20 samples | 150 uV | 285 | 449 | 575 | missed, open (make mc), not rerun on this design |
| ripple, worst of 10 samples | 100 uV | | | | open, not run on this design (make mc) |
| decisions at 1.3 MS/s (stretch) | 0 | | | | stretch, not run on this design |
| noise of the channel (stretch) | 75 uVrms | 80.5 | 95.0 | 89.9 | stretch, missed |
| model, sequencer bench and flow | | | | | not built yet |

The offset samples have a sigma of 86, 129 and 181 uV at tt, ss and ff. The design before the
narrow cascodes and the park level read 88, 116 and 161 uV, its best figures at ss and ff, and the
double fire before the cascodes 145, 147 and 223 uV. Five recorded attempts and the split by stage
are in doc/failures.rst. At ff the split puts 133 uV sigma in stage 1 with the column, 102 in stage
2, 46 in stage 3 and 14 in stage 4 with the latch. The load capacitors' mismatch times the two
fires' common-mode drop gives about 63 uV sigma at ff by hand, so the double fire cannot meet the
row there with 1.5 pF loads.

The ripple bench was last run on the double-fire design before the cascodes (worst samples 76.8,
92.6 and 89.9 uV at tt, ss and ff, read inside the latch-input chords; doc/runtime.rst), and the
row stays open.

The wake-up row is the worst of fourteen releases, each scored on its first five conversions.
Six start from the DC operating point, where the stage-1 gates sit a few mV above vss and each
column sits where its follower takes it with its sink off (0.99 V at tt). With the reference
column's sink following the channel's own sink lines, these are a release of rst_n after a long
reset, and two releases of pd after a long power-down, one with the pixels held in reset until the
first sync and one with them left unreset, their diffusions still at the reset level, until the
first conversion resets them. With the reference column on a 2 uA sink switched by pd alone, they
are a release of rst_n after a long reset, through which that sink stays on, and a release of pd
after a long power-down with the pixels held in reset, once with each step first. The other eight
release pd after 20 us at four clk phases and with both step orders. Every bit is right from
conversion 0 at tt, ss and ff, and at the eight crossings of bench/crossings.toml
(doc/runtime.rst).

Scratch reruns of the assembled deck at tt, ss and ff tried other ways of handling the pixels,
with the reference sink following the channel's lines. Both pixels left unreset through a long
power-down, each diffusion where the power-down leaves it, read wrong with valid high: with no
reset before conversion 0's own, conversions 0 and 2 at tt and ff and conversion 0 at ss; with one
reset of two cycles in the stretch, twelve cycles before conversion 0, conversion 0 at tt and
conversion 1 at ff (ss read right). With the diffusions at their reset level at the release (set
by an initial condition), one such reset in the stretch read right from conversion 0 after a long
power-down and after a long reset.
In scratch runs of the design before the boost on ref, a supply ramp of 20 ns with rst_n following
the supply read right from conversion 0 at tt, ss and ff, with its first bit 2.38 us after the
ramp started, and with a 20 us ramp at ss the sequencer started at half supply and conversion 1
read wrong at 0.74 V with valid high, so rst_n must be held low until vdd is in range.

The noise bench scores two cases, conversion 0 after its own release of rst_n and the later
conversions, each with the sink's hold lines as the transient shows them at its two fires, and the
noise row takes the larger. The sink is held through both fires of each, so the two read alike.

The noise row is the channel's own input-referred noise, estimated from .noise of the column and
the sampled kT/C and partition charges of the transient: the sink and input capacitors between
the two stage-1 fires, both fires' partition noise, every later stage's reset, fire and second
precharge, and the latch. The stage-1 gate reset is shared by both fires and cancels. The bench
pixel's follower is not part of the channel and is printed apart by the same bench:

| Noise (uVrms, schematic, last CI run) | tt | ss | ff |
|---|---|---|---|
| channel (the row) | 80.5 | 95.0 | 89.9 |
| bench pixel follower | 106.0 | 102.3 | 127.3 |
| total at the input | 133.1 | 139.6 | 155.8 |

The bench pixel's follower reads about 5 % more than with the sink before this one (100.4, 96.8
and 120.8 uVrms in the CI run of commit 24118a2). We take the cause to be that the held gates of
that sink followed col and so loaded it (doc/failures.rst); it was not checked apart.

Stage 2 fires in moderate inversion, where the bench's partition term reads low. With the stage-2
partition term scaled by hand by the factor of the design review (1.31, finding 47), the row would
read 83.7, 99.7 and 93.8 uVrms at tt, ss and ff, just within the row at ss. The narrow stage-1
cascodes that match the two fires cost about 4 % of stage-1 gain at ss and 10 % at ff. At the
crossing of ff with 1.08 V and 85 C, outside CI, the channel's noise is 118.1 uVrms, over the row,
and at ss with 85 C the noise bench gives no figure, because stage 1 gains only 1.5 there and the
bench stops at its own check. Both are listed in signoff/pending (doc/runtime.rst, corner
crossings). At ss the noise bench's operating point converges only through ngspice's transient
fallback, which signoff notes in CI.

The channel bench follows its 20-electron event with a 0.7 mV step, the direction in which the
channel's memory of the event would misread it, and prints the threshold shift of that step
against the same step without an event (event_shift_uv, read at the stage-2 outputs) and the
lowest stage-2 gate or source level in stage 2's window (stage2_low_v). It also prints the
latch-input common mode and the gain of each stage, taken between a 0.7 and a 0.3 mV conversion
(stage 4 is compressed at that input):

| Figure (last CI run) | tt | ss | ff |
|---|---|---|---|
| event_shift_uv | 23.7 uV | 6.0 uV | 29.3 uV |
| stage2_low_v | 0.085 V | 0.260 V | 0.056 V |
| cm_latch_v (lowest of 100) | 0.72 V | 0.63 V | 0.74 V |
| stage gains 1 to 4 | 3.4, 7.5, 8.9, 6.9 | 2.3, 7.2, 8.5, 7.0 | 3.5, 7.0, 8.7, 7.0 |

Before the cascodes the shift was 144 uV at tt and 238 uV at ff, and the step after the event read
0 at ff. The two stage-1 fires now convert a stored difference within 0.90 % of each other at tt,
0.52 % at ss and 0.66 % at ff, with up to 10 mV left on the outputs by the first (doc/failures.rst).
The stage-3 and stage-4 sources are still kicked below vss at the edge of their kicks, for under
half a cycle (design review, finding 46).

Stage 1's gain follows its kick, which is the level that its floating source reaches in the
diode settle, and so the pull-up lift of its gates from vdd. It is lowest at ss and highest at
ff. We kept that kick. Each fire moves about a third more charge at ff than at tt (0.77 against
0.57 pC in the noise bench), which the noise row at 85 C needs, and the power row allows no more
charge at tt, so a kick held constant over supply and corner would miss one of the two. Stages 2
to 4 instead reset their gates from the park level, which rises with that drop.

Open items, with their reasons, are listed in `signoff/pending`, and the design failures met so
far in `doc/failures.rst`.

## Running it

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45,
Verilator and the IHP SG13G2 kit under `PDK_ROOT`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items, `signoff/pending`, which CI prints.

    make sim CORNER=tt TEMP=27     # the channel bench at one corner: the 100 bits and the errors
    make check                     # what CI runs: builds, pytest, signoff run on every configuration

`make mc CORNER=ff` runs the offset and ripple benches with their mismatch samples at one corner,
and `signoff sim -j 8 bench/mc.toml channel_fast random ripple_search --corner tt` runs the
channel at 1.3 MS/s, the seeded random photon sequence and the full ripple search, and
`signoff sim -j 8 bench/crossings.toml channel noise powerdown wakeup --corner
ff_low,ss_high,ss_bcs,ff_wcs` runs the corner crossings. These do not fit the CPU time of CI
(doc/runtime.rst). The targets `layout`, `pex`, `model`, `seq` and `datasheet`
are not built yet and say so.

The benches need ngspice 45 with d_cosim. Both co-simulated models are relinked to export only
their entry point, because ngspice loads every d_cosim library into one symbol space, and the
bench controller takes irreversible place 2, because two instances at the same place crash
ngspice. Every bench sets a breakpoint after each rising clk crossing and runs with chgtol =
3e-16 C, below the charge of every latch and flip-flop node; without these the runs stopped now
and then with "timestep too small" (doc/failures.rst). The benches start from zero with `uic`,
except the wake-up bench, which starts from the DC operating point of a long reset or power-down.
Its six starts run in ngspice sessions of their own, the later five from its post step
(bench/wakeup_starts.sh), because the co-simulated models keep their state across a second
transient in one session.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| rtl/ | the sequencer and its d_cosim build |
| bench/ | the ngspice benches, the bench pixel, bias and ripple sources, the bench controller, the ripple readout (ripple_shift.py), the noise sum (noise_sum.py) and the wake-up bench's post step (wakeup_starts.sh) |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | pytest of the bench controller, the deck scoring, the ripple readout, the noise sum and the wake-up post step, their cases, and the planted faults |
| doc/ | design review, design failures and CPU time |
