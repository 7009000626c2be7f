.control
* SYNC COUNT
* The deck sets n_conv, the conversions up to done, and t_need, the time after the first sync
* that its readings need. Syncs are counted at the stored time points, which are the points the
* bridges saw, so a clk edge that the time step skipped shows as a late sync.
let tconv = 32*tclk
let half = vdd/2
let clock_ok = 0
let points = length(time)
let t_end = time[points-1]
let sync_high = v(sync) gt half
let sync_rises = sync_high[1,points-1] gt sync_high[0,points-2]
let syncs = floor(mean(sync_rises)*length(sync_rises) + 0.5)
if syncs lt 1
  echo "Error: no sync in the run"
else
  meas tran t_first when v(sync)=$&half rise=1
  meas tran t_last when v(sync)=$&half rise=$&syncs
  let syncs_due = 1 + floor((t_end - t_first)/tconv)
  let sync_drift = t_last - t_first - (syncs - 1)*tconv
  if syncs ne syncs_due
    echo "Error: $&syncs syncs in the run, $&syncs_due due after the first one"
  else
    if abs(sync_drift) gt tclk/4
      echo "Error: the last sync is $&sync_drift s off the conversion grid, so clk edges were lost"
    else
      if t_end lt t_first + t_need
        echo "Error: the run ends before the schedule of $&n_conv conversions has been read"
      else
        if vecmax(v(st3_a)) lt 0.5
          echo "Error: the bench controller never reached done"
        else
          meas tran t_done when v(st3_a)=0.5 rise=1
          let conversions = floor((t_done - t_first)/tconv + 0.5)
          let done_drift = t_done - t_first - n_conv*tconv
          if abs(done_drift) gt tclk/4
            echo "Error: done after $&conversions conversions, $&n_conv in the schedule"
          else
            let clock_ok = 1
          end
        end
      end
    end
  end
end
.endc
