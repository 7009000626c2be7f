.control
let n_conv = 96
let t_need = (32*n_conv + 16)*tclk
.endc

.include clock_check.spice

.control
if clock_ok
  * COARSE THRESHOLD
  let t_read = t_first + (32*15 + 16)*tclk
  meas tran coarse_uv find v(result_uv) at=$&t_read
  meas tran coarse_at_edge find v(at_edge) at=$&t_read
  if coarse_at_edge gt 0.5
    echo "ripple search out of range: the coarse threshold is at or beyond an end of its span, -2048 to 2044 uV"
  end

  * FINE THRESHOLDS
  * Search 0 runs without ripple and searches 1 to 8 at phases 0 to 7. Each takes a settling
  * conversion and eight steps of 2 uV over 256 uV either side of the coarse threshold, and
  * its result is read in the conversion after its last step.
  let thresholds = vector(9)
  let search = 0
  while search le 8
    let first_step = 16 + 9*search
    let sync_rise = first_step + 1
    meas tran t_sync when v(sync)=$&half rise=$&sync_rise
    let t_mid = t_sync + 16*tclk
    meas tran kind_read find v(kind) at=$&t_mid
    meas tran phase_read find v(phase) at=$&t_mid
    meas tran ripple_read find v(st4_a) at=$&t_mid
    let ripple_due = search gt 0
    let phase_due = (search - 1)*ripple_due
    if abs(kind_read - 7) gt 0.1 or abs(phase_read - phase_due) gt 0.1 or abs(ripple_read - ripple_due) gt 0.1
      echo "Error: conversion $&first_step is not the first step of search $&search"
    end

    let t_read = t_first + (32*(first_step + 8) + 16)*tclk
    meas tran fine_uv find v(result_uv) at=$&t_read
    meas tran fine_at_edge find v(at_edge) at=$&t_read
    let thresholds[search] = fine_uv
    if fine_at_edge gt 0.5
      echo "ripple search out of range: search $&search ends at an end of its span, 256 uV either side of the coarse threshold"
    end
    let search = search + 1
  end

  * SHIFTS
  let threshold_none_uv = thresholds[0]
  echo "threshold_none_uv = $&threshold_none_uv"
  let shift_uv = 0
  let worst_phase = 0
  let k = 0
  while k lt 8
    let shift = thresholds[k + 1] - thresholds[0]
    echo "phase{$&k}_shift_uv = $&shift"
    if abs(shift) gt shift_uv
      let shift_uv = abs(shift)
      let worst_phase = k
    end
    let k = k + 1
  end
  echo "shift_uv = $&shift_uv at phase $&worst_phase"
end
.endc
