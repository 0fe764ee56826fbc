unaref start-up comparator thresholds against node A
* ------------------------------------------------------------------------------
* start_comparator.sp  Release and fire thresholds of unaref_start alone
* ------------------------------------------------------------------------------
* Node A is driven at rr plus a slow ramp (1 mV/us). With no replica current
* (pg at vdd) and in the dead zone (rr at 0.3 and 0.6 V), A starts 60 mV above
* rr and falls to 400 mV below it and back, which gives the release and fire
* points. At the working point (rr at 1.167 V, its value at ss, -40 C) A rises
* from 450 mV below rr, which gives the point where s would fire again. Each
* figure is rr - a in mV, and a state in which s never changes prints 1000.

vsup   vdd 0 {vdd}
vpd    pd 0 0
vpc    pc 0 0.4
vnb    nb 0 0.7
vpg    pg 0 {vdd}
bhalf  half 0 v = {vdd} / 2
vramp  ramp 0 pwl(0 0.06 40u 0.06 500u -0.4 960u 0.06)
ba     a 0 v = v(xs.rr) + v(ramp)
ckn    kick_n 0 10f
xs     vdd 0 pg pc a pd kick_n nb unaref_start
.csparam vdd_c = {vdd}

.control
set num_threads=1

* replica current: pg by bisection on the operating point
foreach k 0 1 2 3
  if $k = 0
    set state = zero
    set pg_v = "$&vdd_c"
  else
    set state = low
    set rr_t = 0.3
    if $k = 2
      set state = dead
      set rr_t = 0.6
    end
    if $k = 3
      set state = work
      set rr_t = 1.167
      alter @vramp[pwl] = [ 0 -0.45 40u -0.45 490u 0 ]
    end
    set lo = 0
    set hi = "$&vdd_c"
    repeat 24
      let mid = ($lo + $hi) / 2
      set mid_v = "$&mid"
      alter vpg dc = $mid_v
      op
      if v(xs.rr) > $rr_t
        set lo = $mid_v
      else
        set hi = $mid_v
      end
    end
    let mid = ($lo + $hi) / 2
    set pg_v = "$&mid"
  end
  alter vpg dc = $pg_v

* sweep: the highest ramp value with s low on the way down gives the
* release, the lowest with s low on the way up gives the fire point
  if $k = 3
    tran 0.5u 490u
    let up = (time gt 4e-5)
    let low = (v(xs.s) lt v(half)) * up
    let cand = low * v(ramp) - (1 - low)
    let fire_mv = vecmax(cand) * (-1000)
    let rr_mv = v(xs.rr)[length(time) - 1] * 1000
    echo "fire_work_mv = $&fire_mv"
    echo "rr_work_mv = $&rr_mv"
  else
    tran 0.5u 960u
    let down = (time gt 4e-5) * (time lt 5e-4)
    let up = (time gt 5e-4)
    let low_down = (v(xs.s) lt v(half)) * down
    let low_up = (v(xs.s) lt v(half)) * up
    let cand = low_down * v(ramp) - (1 - low_down)
    let rel_mv = vecmax(cand) * (-1000)
    let cand = (1 - low_up) - low_up * v(ramp)
    let fire_mv = vecmin(cand) * 1000
    let rr_mv = v(xs.rr)[length(time) - 1] * 1000
    echo "rel_{$state}_mv = $&rel_mv"
    echo "fire_{$state}_mv = $&fire_mv"
    echo "rr_{$state}_mv = $&rr_mv"
  end
end
.endc
.end
