# Poira column readout channel

Poira is one column of the readout of a photon-counting quanta image sensor on IHP SG13G2. Every
row time (1.302 us at 768 kS/s) it decides whether its column fell by more than half of a 1 mV
photoelectron step, and it holds that bit for the row logic. It runs from the shared 1.2 V supply
(1.08 to 1.32 V, 0 to 85 C), has a power-down pin, and wakes up in a fixed number of clock cycles.

The signal path is fully differential. The column and a reference each pass a 4 pF DC-blocking
capacitor into four charge-transfer amplifier (CTA) stages with a gain of about 5 each, and a
StrongARM latch resolves the amplified difference into a pseudo-static flip-flop. Each stage
stores its own threshold on its input capacitors every conversion, so the pair mismatch of the
stages does not reach the threshold. A cascoded NMOS sink biases the pixel source follower. Its
output gates are held from the stage-1 diode opening until that diode closes again, so the noise
of its reference side drops out of the two samples of the column. A SystemVerilog sequencer makes
the phases from the row clock.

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
| col | inout | column line, 0.3 to 1.0 V; the sink pulls 2 uA from it |
| ref | in | reference column; it must have the source impedance of col (a dark column with its own 2 uA sink) |
| ibias | in | 1 uA into the sink's diode; disconnected in power-down, so a bias source left on carries no current |
| clk | in | row clock, 32 cycles a conversion (24.576 MHz at 768 kS/s) |
| rst_n | in | sequencer reset, asynchronous assert, synchronous release |
| pd | in | power-down, active high, takes effect without a clock edge |
| dout | out | bit of the last conversion, 1 when the column fell by more than the reference |
| valid | out | high from the first correct bit after reset or wake-up |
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
| active_power | 3 uW at tt | 2.64 uW | (1.94) | (3.39) | met |
| powerdown, vdd + ibias + col + ref | 20 nA | 1.23 nA | 0.70 nA | 17.6 nA | met |
| wakeup, worst of eight releases | 2.6 us | 2.04 us | 2.04 us | 2.04 us | met |
| noise of the channel, estimate | 100 uVrms | 76.1 | 74.2 | 87.6 | met |
| offset, mean + 3 sigma of 20 samples | 150 uV | 2201 | 2871 | 2682 | missed, open (make mc) |
| ripple, worst of 10 samples | 100 uV | 227 | 611 (8 of 10) | 498 | missed, open (make mc) |
| decisions at 1.3 MS/s (stretch) | 0 | 1 | 1 | 1 | stretch, missed, outside CI |
| noise of the channel (stretch) | 75 uVrms | 76.1 | 74.2 | 87.6 | stretch, missed at tt and ff |
| model, sequencer bench and flow | | | | | not built yet |

The offset samples have a sigma of 719 to 948 uV, and the worst ripple readings lie beyond the
100 uV chords of the ripple bench, so those figures are extrapolated. Two ripple samples at ss
gave no figure, because their chord gains came out of opposite sign. Both rows wait for the
offset design of the signal path.

The noise row is the channel's own input-referred noise, estimated from .noise of the column and
the sampled kT/C and partition charges of the transient: the sink and input capacitors, every
stage's reset, fire and second precharge, and the latch. The bench pixel's follower is not part
of the channel and is printed apart by the same bench:

| Noise (uVrms, schematic, final CI run) | tt | ss | ff |
|---|---|---|---|
| channel (the row) | 76.1 | 74.2 | 87.6 |
| bench pixel follower | 95.4 | 92.3 | 112.7 |
| total at the input | 122.1 | 118.5 | 142.7 |

At 1.3 MS/s (`signoff sim bench/mc.toml channel_fast`, run before the sink hold) the one wrong bit
at every corner is the 700 uV step two conversions after the 20-electron event, so the channel
still remembers the event at that rate.

The channel bench also prints the latch-input common mode and the gain of each stage, taken
between a 0.7 and a 0.3 mV conversion (stage 4 is compressed at that input):

| Figure | tt | ss | ff |
|---|---|---|---|
| cm_latch_v (lowest of 100) | 0.74 V | 0.68 V | 0.77 V |
| stage gains 1 to 4 | 4.5, 8.0, 8.7, 6.6 | 4.2, 7.5, 8.7, 6.4 | 4.4, 7.9, 7.5, 6.9 |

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
ngspice. Every bench starts from zero with `uic`, sets a breakpoint after each rising clk crossing,
and runs with chgtol = 3e-16 C, below the charge of every latch and flip-flop node; without these
the runs stopped now and then with "timestep too small" (doc/failures.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| rtl/ | the sequencer and its d_cosim build |
| bench/ | the ngspice benches, the bench pixel, bias and ripple sources, the bench controller, the ripple readout (ripple_shift.py) and the noise sum (noise_sum.py) |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | pytest of the bench controller, the deck scoring, the ripple readout and the noise sum, their cases, and the planted faults |
| doc/ | design review, design failures and CPU time |
