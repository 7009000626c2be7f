.control
let n_conv = 15
let t_need = (32*n_conv + 16)*tclk
.endc

.include clock_check.spice

.control
if clock_ok
  * THRESHOLD
  * The search runs on col_amp - ref_amp with the reference at 500 uV, so its result is the offset.
  let t_read = t_first + (32*n_conv + 16)*tclk
  meas tran offset_uv find v(result_uv) at=$&t_read
  meas tran offset_at_edge find v(at_edge) at=$&t_read
  if offset_at_edge gt 0.5
    echo "offset search out of range: the threshold is at or beyond an end of the span, -2048 to 2044 uV"
  end
end
.endc
