Poira wake-up: first correct bit after a long reset, a settled power-down and pd pulses
.include ../spice/cta_cascade.spice
.include ../spice/poira_column.spice
.include pixel.spice
.include bias_source.spice

* START
* The run starts from the DC operating point of a long reset (starts 0 and 4, pd low) or of a
* long power-down (starts 1, 2, 3 and 5, pd high), where the stage-1 gates have leaked to vss.
* Both floating diffusions are held at their reset level while it is found, so each column sits
* where its follower takes it with its sink off. Start 0 releases rst_n and then pulses pd eight
* times. Starts 1, 2, 3 and 5 release pd once, with the pixels held in reset until the first sync
* or left unreset until the first conversion resets them (start 2, bench controller mode 6).
* Starts 3 to 5 put the reference column on a sink that is on while pd is low (ref_sink = 1), so
* in start 4 it runs through the long reset; start 4 releases rst_n once. Start 5 is start 3
* with the other step first (bench controller mode 7).
* bench/wakeup_starts.sh reruns the deck from starts 1 to 5.
.param start=0
.param tclk=40.69n mode_sel={abs(start-2) < 0.5 ? 6 : (start > 4.5 ? 7 : 3)} ref_sink={start > 2.5 ? 1 : 0}
.param t_clk_stop=1
.include harness.spice
.ic v(xpixel.fd)={vdd} v(xref_pixel.fd)={vdd}

* Without a path to vss for every node the operating point at ss converged only through ngspice's
* transient fallback. The 1 TOhm shunts give each node at most about 1 pA.
.option rshunt=1e12

* SCHEDULE
* Times count clk rising edges from the first one, taken at mid-swing. A release seen at edge n
* brings sync after edge n+27. pd rises in cycle 31 of conversion 4, after its bit is read and
* before the bench counts the boundary, so 5 conversions pass between releases and each release
* starts on the other step. rst_n is seen at edge 5, so that cycle starts at edge 191 after the
* reset and at edge 187 after a release. A release at phase 0 may be seen one edge early, which
* moves pd into cycle 0 of conversion 5 and counts the same.
.param t_off=20u
.param t_edge={tclk/2+0.5n} n_warm=191 n_run=187 n_off={floor(t_off/tclk+1.75)} n_case={n_run+n_off}
.param t_rise0={t_edge+(n_warm+0.75)*tclk}
.param n_fall1={n_warm+n_off}
.param t_fall1={t_edge+(n_fall1+0*n_case+0.00)*tclk} t_rise1={t_edge+(n_fall1+0*n_case+n_run+0.75)*tclk}
.param t_fall2={t_edge+(n_fall1+1*n_case+0.00)*tclk} t_rise2={t_edge+(n_fall1+1*n_case+n_run+0.75)*tclk}
.param t_fall3={t_edge+(n_fall1+2*n_case+0.25)*tclk} t_rise3={t_edge+(n_fall1+2*n_case+n_run+0.75)*tclk}
.param t_fall4={t_edge+(n_fall1+3*n_case+0.25)*tclk} t_rise4={t_edge+(n_fall1+3*n_case+n_run+0.75)*tclk}
.param t_fall5={t_edge+(n_fall1+4*n_case+0.50)*tclk} t_rise5={t_edge+(n_fall1+4*n_case+n_run+0.75)*tclk}
.param t_fall6={t_edge+(n_fall1+5*n_case+0.50)*tclk} t_rise6={t_edge+(n_fall1+5*n_case+n_run+0.75)*tclk}
.param t_fall7={t_edge+(n_fall1+6*n_case+0.75)*tclk} t_rise7={t_edge+(n_fall1+6*n_case+n_run+0.75)*tclk}
.param t_fall8={t_edge+(n_fall1+7*n_case+0.75)*tclk} t_rise8={t_edge+(n_fall1+7*n_case+n_run+0.75)*tclk}

* Starts 1 to 5 release pd or rst_n 0.1 of a cycle after edge 4 (0.6 in start 2), and score
* five conversions.
.param t_settled={t_edge+(abs(start-2) < 0.5 ? 4.6 : 4.1)*tclk}
.param t_release={start < 0.5 ? 200n : (abs(start-4) < 0.5 ? t_settled : 0.5n)}

.csparam start={start}
.csparam tclk={tclk}
.csparam vdd={vdd}
.csparam t_release={t_release}
.csparam t_settled={t_settled}
.csparam t_stop={start > 0.5 ? t_settled+200*tclk : t_rise8+2*tclk}
.csparam t_fall1={t_fall1}
.csparam t_fall2={t_fall2}
.csparam t_fall3={t_fall3}
.csparam t_fall4={t_fall4}
.csparam t_fall5={t_fall5}
.csparam t_fall6={t_fall6}
.csparam t_fall7={t_fall7}
.csparam t_fall8={t_fall8}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1

* POWER-DOWN PULSES
vpd_pulses pd_pulses 0 pwl(0 0 {t_rise0-0.5n} 0 {t_rise0+0.5n} {vdd}
+ {t_fall1-0.5n} {vdd} {t_fall1+0.5n} 0 {t_rise1-0.5n} 0 {t_rise1+0.5n} {vdd}
+ {t_fall2-0.5n} {vdd} {t_fall2+0.5n} 0 {t_rise2-0.5n} 0 {t_rise2+0.5n} {vdd}
+ {t_fall3-0.5n} {vdd} {t_fall3+0.5n} 0 {t_rise3-0.5n} 0 {t_rise3+0.5n} {vdd}
+ {t_fall4-0.5n} {vdd} {t_fall4+0.5n} 0 {t_rise4-0.5n} 0 {t_rise4+0.5n} {vdd}
+ {t_fall5-0.5n} {vdd} {t_fall5+0.5n} 0 {t_rise5-0.5n} 0 {t_rise5+0.5n} {vdd}
+ {t_fall6-0.5n} {vdd} {t_fall6+0.5n} 0 {t_rise6-0.5n} 0 {t_rise6+0.5n} {vdd}
+ {t_fall7-0.5n} {vdd} {t_fall7+0.5n} 0 {t_rise7-0.5n} 0 {t_rise7+0.5n} {vdd}
+ {t_fall8-0.5n} {vdd} {t_fall8+0.5n} 0)
vpd_settled pd_settled 0 pwl(0 {vdd} {t_settled-0.5n} {vdd} {t_settled+0.5n} 0)
bpd pd 0 v = {start} < 0.5 ? v(pd_pulses) : (abs({start}-4) < 0.5 ? 0 : v(pd_settled))

.save v(pd) v(sync) v(dout) v(col_uv) v(col) v(ref) v(xdut.g1p) v(xdut.g1n)
.save v(xdut.outp) v(xdut.outn) v(xdut.xcascade.xs1.s) v(xdut.decision)

.control
tran 10n $&t_stop
let half = vdd/2
let wake_us = 0
if start eq 0
  let cases = 9
else
  let cases = 1
end

* Comparisons are written gt, lt and eq because > and < redirect output in a let, and the
* case lines are echoed unquoted because a quoted word list keeps its quotes.
let case = 0
while case lt cases

  * RELEASE
  if start eq 0 and case eq 0
    let t_fall = t_release
    set release = "rst_n after a long reset"
  end
  if start eq 0 and case gt 0
    let t_fall = t_fall$&case
    let phase = 0.25*floor((case - 1)/2)
    set release = "pd after 20 us, $&phase tclk after a clk edge"
  end
  if start gt 0
    let t_fall = t_settled
  end
  if start eq 1
    set release = "pd after a long power-down, pixels held in reset"
  end
  if start eq 2
    set release = "pd after a long power-down, pixels unreset"
  end
  if start eq 3 or start eq 5
    set release = "pd after a long power-down, pixels held in reset, reference sink on pd alone"
  end
  if start eq 4
    set release = "rst_n after a long reset, reference sink on pd alone"
  end
  let sync_times = 0*vector(5)
  let correct = 0*vector(5)
  set bits = ( )

  * SCORE CONVERSIONS 0 TO 4
  * Every meas result is preset to -1, a value it cannot take, so a failed meas cannot pass a
  * stale value on.
  let missing = 0
  let k = 0
  while k lt 5
    let rise = k + 1
    let t_sync = -1
    meas tran t_sync when v(sync)=$&half rise=$&rise from=$&t_fall
    if t_sync lt 0
      let missing = 1
      let t_sync = t_fall
    end
    let sync_times[k] = t_sync
    let t_read = t_sync + 31.5*tclk
    let level = -1
    let code = -1
    meas tran level find v(dout) at=$&t_read
    meas tran code find v(col_uv) at=$&t_read
    if level eq -1 or code eq -1
      let missing = 1
    end
    if k eq 0
      if code gt 500
        set order = "700 then 300"
      else
        set order = "300 then 700"
      end
    end
    if (level gt half) eq (code gt 500)
      let correct[k] = 1
    end
    if level gt half
      set bits = ( $bits 1 )
    else
      set bits = ( $bits 0 )
    end
    let k = k + 1
  end

  * WAKE TIME
  * Five bits leave room for a first correct bit and four more only at conversion 0. A case that
  * misses a bit, a sync or a sample gets the whole scoring window, which fails the row.
  if vecmin(correct) eq 1 and missing eq 0
    let wake = sync_times[0] + 31*tclk - t_fall
    set result = "correct from conversion 0"
  else
    let wake = sync_times[4] + 31.5*tclk - t_fall
    set result = "no correct run"
  end
  let wake_case_us = 1e6*wake
  if wake_case_us gt wake_us
    let wake_us = wake_case_us
  end
  echo start $&start case $&case: $release / steps $order / bits $bits / $result / wake $&wake_case_us us
  let case = case + 1
end

echo "wake_us = $&wake_us"
.endc
.end
