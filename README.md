# Poira column readout channel

Poira is one column of the readout of a photon-counting quanta image sensor on IHP SG13G2. Every
row time (1.302 us at 768 kS/s) it decides whether its column fell by more than half of a 1 mV
photoelectron step, and it holds that bit for the row logic. It runs from the shared 1.2 V supply
(1.08 to 1.32 V, 0 to 85 C), has a power-down pin, and wakes up in a fixed number of clock cycles.

The signal path is fully differential. The column and a reference each pass a 4 pF DC-blocking
capacitor into four charge-transfer amplifier (CTA) stages with a gain of about 5 each, and a
StrongARM latch resolves the amplified difference into a pseudo-static flip-flop. Each stage
stores its own threshold on its input capacitors every conversion, so the pair mismatch of the
stages does not reach the threshold. A cascoded NMOS sink biases the pixel source follower, and a
SystemVerilog sequencer makes the phases from the row clock.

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

Every figure below is from the schematic (hand-written netlists with estimated wire loads),
simulated by `signoff sim signoff/poira.toml BENCH --corner C` on this configuration; CI measures
the same rows again with `signoff run`. Nothing is drawn or extracted yet, and no mismatch
sample has run in CI.

| Row (specification) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, bits wrong of 100 | 0 | 0 | | | met |
| decisions, bits wrong of 100 | 0 | 0 | 0 | 0 | met |
| active_power | 3 uW at tt | 2.43 uW | (1.80) | (3.28) | met |
| powerdown, vdd + ibias + col + ref | 20 nA | 1.19 nA | 0.81 nA | 17.3 nA | met |
| wakeup, worst of eight releases | 2.6 us | 2.04 us | 2.04 us | 2.04 us | met |
| noise, estimate | 100 uVrms | 140 | 135 | 159 | missed, open |
| offset, mean + 3 sigma | 150 uV | | | | bench runs in `make mc`, open |
| ripple | 100 uV | | | | bench runs in `make mc`, open |
| decisions at 1.3 MS/s (stretch) | 0 | | | | bench runs outside CI, not run on this sequencer |
| model, sequencer bench and flow | | | | | not built yet |

The channel bench also prints the latch-input common mode and the gain of each stage, taken
between a 0.7 and a 0.3 mV conversion (stage 4 is compressed at that input):

| Figure | tt | ss | ff |
|---|---|---|---|
| cm_latch_v (lowest of 100) | 0.63 V | 0.63 V | 0.61 V |
| stage gains 1 to 4 | 4.7, 8.1, 8.7, 6.5 | 4.4, 7.6, 8.7, 6.3 | 4.6, 8.0, 7.4, 6.2 |

Open items, with their reasons, are listed in `signoff/pending`, and the design failures met so
far in `doc/failures.rst`.

## Running it

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45,
Verilator and the IHP SG13G2 kit under `PDK_ROOT`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items, `signoff/pending`, which CI prints.

    make sim CORNER=tt TEMP=27     # the channel bench at one corner: the 100 bits and the errors
    make check                     # what CI runs: builds, pytest, signoff run on every configuration

`make mc CORNER=ff` runs the offset and ripple benches with their mismatch samples, and
`signoff sim bench/mc.toml channel_fast --corner tt` the channel at 1.3 MS/s; these do not fit
the CI time yet. The targets `layout`, `pex`, `model`, `seq` and `datasheet` are not built yet
and say so.

The benches need ngspice 45 with d_cosim. Both co-simulated models are relinked to export only
their entry point, because ngspice loads every d_cosim library into one symbol space, and the
bench controller takes irreversible place 2, because two instances at the same place crash
ngspice.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits (the phase drivers come from spice/phase_drivers.py) |
| rtl/ | the sequencer and its d_cosim build |
| bench/ | the ngspice benches, the bench pixel, bias and ripple sources and the bench controller |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | pytest of the bench controller and its cases, and the planted faults |
| doc/ | design review, design failures and CPU time |
