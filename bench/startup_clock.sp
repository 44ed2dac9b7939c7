* startup_clock: the clock driver's start latch from every power-up state, driving its chain

.param v_start={vdd} t_up=1u enable_early=0 waiting_start=0 started_start=0
.param t_enable={t_up + 5u} t_gate={t_up + 10u}

* supply ramp through its source impedance
vsupply supply 0 pwl(0 {v_start} {t_up} {vdd})
rsupply supply vdd 1

* en follows the supply or stays low, and rises 5 us after the ramp
venable enable_source 0 pwl(0 {enable_early*v_start} {t_up} {enable_early*vdd} {t_enable} {enable_early*vdd} {t_enable + 5n} {vdd})
renable enable_source en 1k

* the controller's clock gate, opened 10 us after the ramp on a low clock
vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k
vgate gate_source 0 pwl(0 0 {t_gate - 0.3u} 0 {t_gate - 0.295u} {vdd})
rgate gate_source gate 1k
xgate clk gate 0 0 vdd vdd clk_gated sky130_fd_sc_hd__dlclkp_1
cwclk_gated clk_gated 0 20f

* one chain, its wells, and its share of the reservoir, divider and filter
xdriver vdd 0 clk_gated en clka clkb clock_driver
xchain vdd clka clkb vpump 0 n1 n2 n3 n4 n5 n6 n7 b7 boost
+ well1 well2 well3 well4 well5 well6 well7 well_out well_boost pump_chain
xwells n1 n2 n3 n4 n5 n6 n7 b7 boost vpump
+ well1 well2 well3 well4 well5 well6 well7 well_out well_boost 0 pump_wells
vbypass bypass_source 0 0
rbypass bypass_source byp 1k
xdivider vdd 0 vpump byp tap sense divider
xfilter vpump vout 0 output_filter
csensor vout 0 20p
rsensor vout 0 40meg
cwvpump vpump 0 200f

* start latch, set per run
.ic v(xdriver.waiting)={waiting_start} v(xdriver.started)={started_start}

.save v(vdd) v(en) v(clk_gated) v(clka) v(clkb) v(xdriver.waiting) v(xdriver.started) v(xdriver.a0) v(xdriver.b0)

.control
set num_threads=1

* vectors kept across runs live in the const plot
let supply_level = 0
let ramp = 0
let supply_start = 0
let waiting = 0
let started = 0
let t_enable = 0
let t_gate = 0
let t_end = 0
let wrong_states = 0
let wrong_en_high = 0
let failed_ops = 0
let runs = 0
let release_ns = 0
let t_first_gate = -1
let t_first_fall = -1
let t_release = -1
let t_a = -1
let t_b = -1
op
let supply_level = v(vdd)
destroy all

* ramps of 1 us and 100 us from 0 V, and the supply already up (start 2)
foreach start 0 1 2
  foreach state 0 1
    foreach early 0 1
      let ramp = 1u
      let supply_start = 0
      let run_wrong = 0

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

      * state 0 is waiting, state 1 released
      let waiting = supply_level*(1 - $state)
      let started = supply_level*$state
      alterparam v_start = $&supply_start
      alterparam t_up = $&ramp
      alterparam enable_early = $early
      alterparam waiting_start = $&waiting
      alterparam started_start = $&started
      reset

      * a failed measure keeps the value it had, so each starts impossible
      let t_first_gate = -1
      let t_first_fall = -1
      let t_release = -1
      let t_a = -1
      let t_b = -1
      let t_enable = ramp + 5u
      let t_gate = ramp + 10u
      let t_end = ramp + 14u
      tran 100p $&t_end 0 20n
      let runs = runs + 1

      * the operating point must hold the set state, or it failed silently
      if abs(v(xdriver.waiting)[0] - waiting) > 0.05 | abs(v(xdriver.started)[0] - started) > 0.05
        let failed_ops = failed_ops + 1
        echo "error: operating point of run $&runs missed its start state"
      end

      * edges are counted at a quarter of the supply, because the soft start first swings clkb to only
      * 0.23 V at ss_cold from an empty chain, with drive at 0.94 V
      let half = v(vdd)/2
      let phase_threshold = 0.25*supply_level
      let a_high = v(clka) gt phase_threshold
      let b_high = v(clkb) gt phase_threshold
      let released = v(xdriver.started) gt half
      let valid_supply = v(vdd) gt 0.9*supply_level
      let last = length(time) - 1

      * before the gate opens: waiting while en is low, and after a ramp, since no period has passed;
      * with the supply up and en high the set state is the history and holds
      let hold_state = ($early gt 0)*(supply_start gt 0)*$state
      let gate_end = (time ge t_gate - 0.45u)*(time le t_gate - 0.4u)
      if vecmax(gate_end*(abs(released - hold_state) gt 0.5)) > 0
        let run_wrong = run_wrong + 1
        echo "wrong latch state before the gate opens: start $start, state $state, early en $early"
      end

      * no edge of either phase while the latch waits, from half a clock period after the supply is valid,
      * which lets a latch set released at time 0 fall to rest before any gated period can come
      let t_valid = vecmin(time + 1*(1 - valid_supply))
      let quiet = (time ge t_valid + 0.5u)*(time le t_gate - 0.4u)*(1 - hold_state)
      let edges = mean(abs(a_high[1,last] - a_high[0,last-1])*quiet[1,last])*last
      let edges = edges + mean(abs(b_high[1,last] - b_high[0,last-1])*quiet[1,last])*last
      if edges > 0
        let run_wrong = run_wrong + 1
        echo "clock edges while the latch waits: start $start, state $state, early en $early"
      end

      * the first high period of clk_gated releases the latch, and clkb first rises after clka
      meas tran t_first_gate when v(clk_gated)=0.9 rise=1 from=$&t_gate > /dev/null
      meas tran t_first_fall when v(clk_gated)=0.9 fall=1 from=$&t_gate > /dev/null
      meas tran t_release when v(xdriver.started)=0.9 rise=1 from=$&ramp > /dev/null
      * the order is taken on the phases' full-swing logic ahead of the output chains, for the same reason
      let logic_threshold = 0.5*supply_level
      meas tran t_a when v(xdriver.a0)=$&logic_threshold rise=1 from=$&t_gate > /dev/null
      meas tran t_b when v(xdriver.b0)=$&logic_threshold rise=1 from=$&t_gate > /dev/null
      let after = (time ge t_end - 0.1u)
      if vecmax(after*released) < 0.5 | t_a < 0 | t_b < 0
        let run_wrong = run_wrong + 1
        echo "latch not released or a phase idle after four periods: start $start, state $state, early en $early"
      end
      if hold_state = 0
        if t_release < t_first_gate | t_release > t_first_fall
          let run_wrong = run_wrong + 1
          echo "latch released outside the first high period: start $start, state $state, early en $early"
        end
        let took = (t_release - t_first_gate)*1e9
        if took > release_ns & outside = 0
          let release_ns = took
        end
        if t_b < t_a
          let run_wrong = run_wrong + 1
          echo "clkb rose before clka: start $start, state $state, early en $early"
        end
      end
      if outside > 0
        let wrong_en_high = wrong_en_high + run_wrong
      else
        let wrong_states = wrong_states + run_wrong
      end
      destroy all
    end
  end
end

if failed_ops = 0 & runs = 12
  print wrong_states release_ns wrong_en_high
else
  echo "error: $&failed_ops failed operating points in $&runs runs"
end
.endc
.end
