.control
let n_conv = 105
let t_need = (32*n_conv + 16)*tclk
.endc

.include clock_check.spice

.control
if clock_ok
  * SCORED CONVERSIONS
  * The electron count is read from col_amp at cycle 16 and the bit from dout at the end of
  * cycle 31. A conversion with one electron or more must read 1.
  set bits = ( )
  set electrons = ( )
  let recount = 0
  let n = 5
  while n lt n_conv
    let sync_rise = n + 1
    meas tran t_sync when v(sync)=$&half rise=$&sync_rise
    let t_mid = t_sync + 16*tclk
    let t_bit = t_sync + 31.5*tclk
    meas tran col_read find v(col_uv) at=$&t_mid
    meas tran kind_read find v(kind) at=$&t_mid
    meas tran dout_read find v(dout) at=$&t_bit
    if abs(kind_read - 8) gt 0.1
      echo "Error: conversion $&n is not a scored one"
    end
    let count = floor(col_read/1000 + 0.5)
    let bit = dout_read gt half
    let photon = count gt 0.5
    if bit ne photon
      let recount = recount + 1
    end
    set bits = ( $bits $&bit )
    set electrons = ( $electrons $&count )
    let n = n + 1
  end

  * SCORE
  let t_read = t_first + (32*n_conv + 16)*tclk
  meas tran bit_errors find v(errors) at=$&t_read
  meas tran scored_conversions find v(scored) at=$&t_read
  if abs(bit_errors - recount) gt 0.1 or abs(scored_conversions - 100) gt 0.1
    echo "Error: the bench controller counts $&bit_errors errors in $&scored_conversions conversions, the bits give $&recount in 100"
  end
  echo bits: $bits
  echo electrons: $electrons
end
.endc
