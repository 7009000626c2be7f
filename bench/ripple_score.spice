.control
let n_conv = 29
let t_need = (32*n_conv + 16)*tclk
.endc

.include clock_check.spice

.control
echo "" > latch_inputs.txt
if clock_ok
  * COARSE THRESHOLD
  let t_read = t_first + (32*15 + 16)*tclk
  meas tran threshold_uv find v(result_uv) at=$&t_read
  meas tran threshold_at_edge find v(at_edge) at=$&t_read
  if threshold_at_edge gt 0.5
    echo "ripple threshold search out of range: the threshold is at or beyond an end of the span, -2048 to 2044 uV"
  else
    * LATCH INPUTS
    * Chord and base are read on the second of their two conversions (16, 18 and 20), and the
    * phases on conversions 21 to 28. Each reading is taken just before the latch fires at
    * cycle 28, and the conversion's own kind and ripple state are checked at cycle 16.
    let n = 16
    while n le 28
      let phase_due = 0
      let ripple_due = 0
      if n eq 16
        set reading = chord_high
        let kind_due = 2
      end
      if n eq 18
        set reading = chord_low
        let kind_due = 3
      end
      if n eq 20
        set reading = base
        let kind_due = 4
      end
      if n gt 20
        let phase_due = n - 21
        let ripple_due = 1
        set reading = phase{$&phase_due}
        let kind_due = 5
      end
      let sync_rise = n + 1
      meas tran t_sync when v(sync)=$&half rise=$&sync_rise
      let t_mid = t_sync + 16*tclk
      meas tran kind_read find v(kind) at=$&t_mid
      meas tran phase_read find v(phase) at=$&t_mid
      meas tran ripple_read find v(st4_a) at=$&t_mid
      if abs(kind_read - kind_due) gt 0.1 or abs(phase_read - phase_due) gt 0.1 or abs(ripple_read - ripple_due) gt 0.1
        echo "Error: conversion $&n is not the $reading reading of the schedule"
      end
      let t_latch = t_sync + 28*tclk - 2n
      meas tran outp_read find v(xdut.outp) at=$&t_latch
      meas tran outn_read find v(xdut.outn) at=$&t_latch
      let latch_v = outp_read - outn_read
      echo "$reading $&latch_v" >> latch_inputs.txt
      if n lt 20
        let n = n + 2
      else
        let n = n + 1
      end
    end
  end
end
.endc
