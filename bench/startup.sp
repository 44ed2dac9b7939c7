* startup: bias detector, comparator latch and over-voltage limit from every power-up state

.param v_start={vdd} t_up=1u enable_early=0 reference_early=1.2 reference_late=1.2
.param level=1.5 left_start=0 right_start=0 sense_start=0 limit_start=0
.param t_late={t_up + 10u} t_enable={t_up + 100u}

* supply ramp through its source impedance
vsupply supply 0 pwl(0 {v_start} {t_up} {vdd})
rsupply supply vdd 1

* en follows the supply or stays low, and rises 100 us after the ramp, as the datasheet requires
venable enable_source 0 pwl(0 {enable_early*v_start} {t_up} {enable_early*vdd} {t_enable} {enable_early*vdd} {t_enable + 5n} {vdd})
renable enable_source en 1k

* reference present, late (10 us after the ramp) or absent
vreference reference_source 0 pwl(0 {reference_early} {t_late} {reference_early} {t_late + 100n} {reference_late})
rreference reference_source vref 10k

* regulation tap selected, as in regulation
vbypass bypass_source 0 0
rbypass bypass_source byp 1k

* reservoir held at its level through the reservoir's path
vlevel level_source 0 {level}
rlevel level_source vpump 10k
creservoir vpump 0 10p

xdivider vdd 0 vpump byp tap sense divider
xbias vdd 0 vref en ibias bias_ok comparator_bias
xcomparator vdd 0 tap vref ibias en bias_ok cmp comparator
xlimit vdd 0 vref sense en over overvoltage

* controller's synchroniser and sample flops as loads, wire estimates as in the top level
xsample vdd cmp vdd 0 0 vdd vdd cmp_sampled sky130_fd_sc_hd__dfrtn_1
xsync_ok vdd bias_ok vdd 0 0 vdd vdd ok_synced sky130_fd_sc_hd__dfrtn_1
xsync_over vdd over vdd 0 0 vdd vdd over_synced sky130_fd_sc_hd__dfrtn_1
cwtap tap 0 10f
cwibias ibias 0 10f
cwsense sense 0 10f
cwbias_ok bias_ok 0 20f
cwcmp cmp 0 10f
cwover over 0 20f

* regenerative nodes, set per run
.ic v(xcomparator.left)={left_start} v(xcomparator.right)={right_start}
.ic v(xbias.sense)={sense_start} v(xlimit.out)={limit_start}

.save v(vdd) v(tap) v(sense) v(bias_ok) v(cmp) v(over)
.save v(xcomparator.left) v(xcomparator.right) v(xbias.sense) v(xlimit.out)

.control
set num_threads=1

* the corner's supply, read at the default level; vectors kept across runs live in the const plot
let supply_level = 0
let ramp = 0
let supply_start = 0
let first = 0
let last = 0
let high = 0
let left = 0
let right = 0
let detector = 0
let limit = 0
let t_late = 0
let t_enable = 0
let t_end = 0
op
let supply_level = v(vdd)
destroy all

* trips of the nominal circuit: regulation 4.05 V, over-voltage 4.74 V at tt
let regulation_trip = 4.05
let limit_trip = 4.74
* the controller passes its first period 2.4 us after the bias is valid, so every output must hold its state by then
let start_bound = 2u
let wrong_states = 0
let wrong_en_high = 0
let start_en_high_us = 0
let failed_ops = 0
let runs = 0
let start_us = 0
let op_error = 0

* ramps of 1 us and 100 us from 0 V, and the supply already up (start 2)
foreach start 0 1 2
  foreach state 0 1
    foreach early 0 1
      foreach reference 0 1 2
        foreach level 1.5 4.3 5.2
          let ramp = 1u
          let supply_start = 0

          * en high while the supply ramps is outside the datasheet's conditions, counted apart
          let outside = 0
          if $early = 1
            if $start < 2
              let outside = 1
            end
          end
          if $start = 1
            let ramp = 100u
          end
          if $start = 2
            let supply_start = supply_level
          end
          let first = 1.2
          let last = 1.2
          if $reference = 1
            let first = 0
          end
          if $reference = 2
            let first = 0
            let last = 0
          end

          * state 0 has the latch's left node, the detector and the limit's output high, state 1 the other way
          let high = supply_level
          let left = high*(1 - $state)
          let right = high*$state
          let detector = high*(1 - $state)
          let limit = high*(1 - $state)
          alterparam v_start = $&supply_start
          alterparam t_up = $&ramp
          alterparam enable_early = $early
          alterparam reference_early = $&first
          alterparam reference_late = $&last
          alterparam level = $level
          alterparam left_start = $&left
          alterparam right_start = $&right
          alterparam sense_start = $&detector
          alterparam limit_start = $&limit
          reset
          let t_late = ramp + 10u
          let t_enable = ramp + 100u
          let t_end = ramp + 110u
          tran 10n $&t_end 0 50n
          let runs = runs + 1

          * the operating point must hold the set states and a true divider, or it failed silently
          let expected_tap = 0.2963*$level
          let expected_sense = 0.2526*$level
          if abs(v(xcomparator.left)[0] - left) > 0.05 | abs(v(xcomparator.right)[0] - right) > 0.05
            let op_error = 1
          end
          if abs(v(xbias.sense)[0] - detector) > 0.05 | abs(v(xlimit.out)[0] - limit) > 0.05
            let op_error = 1
          end
          if supply_start > 0 & abs(v(sense)[0] - expected_sense) > 0.05*expected_sense
            let op_error = 1
          end
          if supply_start > 0 & abs(v(tap)[0] - expected_tap) > 0.05*expected_tap
            let op_error = 1
          end
          if op_error > 0
            let failed_ops = failed_ops + 1
            echo "error: operating point of run $&runs missed its start state"
            let op_error = 0
          end

          * three windows, each judged at its end: after the ramp, after vref's arrival, after en's rise
          let run_start = 0
          let half = v(vdd)/2
          let ok_high = v(bias_ok) gt half
          let cmp_high = v(cmp) gt half
          let over_high = v(over) gt half
          let valid_supply = v(vdd) gt 0.9*supply_level
          foreach window 1 2 3
            let enabled = $early
            let biased = 1 - $reference
            let window_start = 0
            if supply_start = 0
              let window_start = ramp
            end
            if $window = 1
              let window_end = t_late - 20n
            end
            if $window = 2
              let biased = $reference lt 2
              let window_end = t_enable - 20n
              let window_start = t_late
            end
            if $window = 3
              let enabled = 1
              let biased = $reference lt 2
              let window_end = t_end
              let window_start = t_enable
            end
            if biased < 0
              let biased = 0
            end
            let want_ok = enabled*biased
            let want_cmp = 1 - want_ok*($level lt regulation_trip)
            let want_over = 1 - enabled*biased*($level lt limit_trip)
            let judge_over = 1 - enabled*(1 - biased)
            let inside = (time ge window_start)*(time le window_end)
            let wrong = (abs(ok_high - want_ok) gt 0.5) + (abs(cmp_high - want_cmp) gt 0.5) + judge_over*(abs(over_high - want_over) gt 0.5)
            let at_end = wrong*(time ge window_end - 50n)*(time le window_end)
            if vecmax(at_end) > 0
              if outside > 0
                let wrong_en_high = wrong_en_high + 1
              else
                let wrong_states = wrong_states + 1
              end
              echo "wrong state: start $start, state $state, early en $early, reference $reference, vpump $level, window $window"
            end

            * the start is the last wrong sample of the window after its event
            let late_wrong = vecmax(time*(wrong gt 0)*inside)
            if late_wrong > window_start
              let took = (late_wrong - window_start)*1e6
              if outside > 0
                if took > start_en_high_us
                  let start_en_high_us = took
                end
              else
                if took > start_us
                  let start_us = took
                end
              end
              if took > run_start
                let run_start = took
              end
            end
          end

          * nothing may read "go" while the bias is not valid, later than the start bound after the supply is valid
          let unbiased = ((1 - $early)*(time lt t_enable) + ($reference gt 0)*(time lt t_late) + ($reference gt 1)) gt 0
          let go = (ok_high + (1 - cmp_high)) gt 0
          let t_valid = vecmin(time + 1*(1 - valid_supply))
          let last_go = vecmax(time*go*unbiased*valid_supply)
          if last_go > t_valid
            let took = (last_go - t_valid)*1e6
            if outside > 0
              if took > start_en_high_us
                let start_en_high_us = took
              end
            else
              if took > start_us
                let start_us = took
              end
            end
          end
          if last_go > t_valid + start_bound
            if outside > 0
              let wrong_en_high = wrong_en_high + 1
            else
              let wrong_states = wrong_states + 1
            end
            echo "unbiased go: start $start, state $state, early en $early, reference $reference, vpump $level"
          end
          echo "run $&runs took $&run_start us: start $start, state $state, early en $early, reference $reference, vpump $level"
          destroy all
        end
      end
    end
  end
end

if failed_ops = 0 & runs = 108
  print wrong_states start_us wrong_en_high start_en_high_us
else
  echo "error: $&failed_ops failed operating points in $&runs runs"
end
.endc
.end
