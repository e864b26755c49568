review case 4: ebufn_2 enable delay against the history of its bus
* ---------------------------------------------------------------------------
* enable_history.sp      Enable edge after each bus history, one at a time
* ---------------------------------------------------------------------------
* A template whose fields the test `enable_history_review_decks` of
* tests/liberty.rs fills from the kit under $PDK_ROOT, as the product fills its
* own decks, for hd and hdll ebufn_2 at tt (25 and 150 C), ss (-40 C) and ff
* (150 C), at the four corners of the enable arc's index. Run from the
* repository root:
*   cargo test --release --test liberty enable_history_review_decks
*   cd target/tmp/review/enable_history
*   for d in *.sp; do SPICE_USERINIT_DIR=. ngspice -b $d > ${d%.sp}.out; done
* Each `row` line of the output gives the case, temperature, output edge, full
* input ramp, load, 50 % delay, 20 to 80 % transition, the output level and
* both stack nodes just before the enable ramp.
*
* The cases below run one choice away from the base history. In the base the
* bus holds the level that the cell is about to drive, and at 20 ps another
* driver switches it to the opposite rail within one fast ramp through a
* conductance of the load over one fast ramp. It holds the bus there for one
* cycle from its switch, lets go within one fast ramp, and the enable ramp
* starts as it lets go. The cycle is the full ramp of the arc's largest index
* slew, and the fast ramp that of its smallest.
*
*   case  start                       strength   cycle   release   gap
*   0     base                        1          1       1         0
*   1     output floating at its op   1          1       1         0
*   2     held at the opposite rail from the operating point
*   3-6   base                        1          1/4, 1/2, 2 and 4 cycles
*   7-8   base                        1/4, 4     1       1         0
*   9     base                        1          1       10        0
*   10-11 base                        1          1       1         100 ps, 1 ns
*
* Over the 64 points of the six decks, run on the commit that added this deck,
* the largest move of each case from the base is given below in ps and as a
* share of the 5 % or 2 ps bound of the base figure. Every largest delay move
* of the cycle and of a held output lies at hd tt and 150 C, Z rising from a
* 2500 ps ramp into 3.25 fF, where the base delay is 15.6 ps.
*
*   case                  delay            transition
*   1 floating at op      +0.8 ps   32 %   -0.7 ps   35 %
*   2 held                +6.4 ps  322 %  -16.5 ps   85 %
*   3 cycle 1/4           -4.6 ps  230 %   +5.6 ps   50 %
*   4 cycle 1/2           -2.0 ps  100 %   +4.3 ps   22 %
*   5 cycle 2             +1.5 ps   76 %   -1.9 ps   17 %
*   6 cycle 4             +2.8 ps  139 %   -3.4 ps   30 %
*   7 strength 1/4        -0.3 ps   13 %   +0.1 ps    6 %
*   8 strength 4          +0.1 ps    3 %   -0.2 ps    5 %
*   9 release 10          +0.1 ps    4 %   +0.1 ps    6 %
*   10 gap 100 ps         -0.0 ps    1 %   +0.1 ps    6 %
*   11 gap 1 ns           -0.2 ps    8 %   +0.2 ps    8 %

{{models}}
{{netlist}}
{{options}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
v_a n_a 0 pwl(0 0 1 0)
v_te_b n_te_b 0 pwl(0 0 1 0)
xdut {{nodes}} {{cell_name}}
cload n_z 0 1f

* the other driver: a conductance v(pull_g) toward the level v(pull_v)
vpull_g pull_g 0 pwl(0 0 1 0)
vpull_v pull_v 0 pwl(0 0 1 0)
bpull n_z 0 i = v(pull_g) * (v(n_z) - v(pull_v))

.control
* case table: start (0 driven rail, 1 floating, 2 held), strength, cycle and
* release as multiples of the base, gap
compose c_start    values 0     1     2     0     0     0     0     0     0     0     0     0
compose c_strength values 1     1     1     1     1     1     1     0.25  4     1     1     1
compose c_cycle    values 1     1     1     0.25  0.5   2     4     1     1     1     1     1
compose c_release  values 1     1     1     1     1     1     1     1     1     10    1     1
compose c_gap      values 0     0     0     0     0     0     0     0     0     0     100p  1n
let vdd = {{vdd}}
let half = 0.5 * vdd
let lower = 0.2 * vdd
let upper = 0.8 * vdd
let cycle = {{cycle}}
let fast = {{fast}}
let switch = 20p
let switched = switch + fast
let settle_largest = {{largest}}

foreach temperature {{temperatures}}
  set temp = $temperature
  foreach load {{loads}}
    alter cload = $load
    foreach ramp {{ramps}}
      let rises = 1
      while rises > -1
        setplot const
        let target = rises * vdd
        let opposite = vdd - target
        alter @v_a[pwl] = [ 0 $&target 1 $&target ]
        let k = 0
        while k < length(c_start)
          setplot const
          let g = c_strength[k] * $load / fast
          let hold = switch + c_cycle[k] * cycle
          let off = hold + c_release[k] * fast
          let start = off + c_gap[k]
          let stop = start + $ramp
          let window = stop + 15 * (2n * $load / settle_largest + 50p)
          let print = window / 204
          let step = 10 * print
          let before = start - 1p
          if c_start[k] = 0
            alter @vpull_g[pwl] = [ 0 $&g $&hold $&g $&off 0 ]
            alter @vpull_v[pwl] = [ 0 $&target $&switch $&target $&switched $&opposite ]
          end
          if c_start[k] = 1
            alter @vpull_g[pwl] = [ 0 0 $&switch 0 $&switched $&g $&hold $&g $&off 0 ]
            alter @vpull_v[pwl] = [ 0 $&opposite 1 $&opposite ]
          end
          if c_start[k] = 2
            alter @vpull_g[pwl] = [ 0 $&g $&hold $&g $&off 0 ]
            alter @vpull_v[pwl] = [ 0 $&opposite 1 $&opposite ]
          end
          alter @v_te_b[pwl] = [ 0 $&vdd $&start $&vdd $&stop 0 ]
          tran $&print $&window 0 $&step
          if rises = 1
            meas tran delay trig v(n_te_b) val=$&half fall=1 targ v(n_z) val=$&half rise=1
            meas tran transition trig v(n_z) val=$&lower rise=1 targ v(n_z) val=$&upper rise=1
          else
            meas tran delay trig v(n_te_b) val=$&half fall=1 targ v(n_z) val=$&half fall=1
            meas tran transition trig v(n_z) val=$&upper fall=1 targ v(n_z) val=$&lower fall=1
          end
          meas tran level find v(n_z) at=$&before
          meas tran stack_up find v({{stack_up}}) at=$&before
          meas tran stack_down find v({{stack_down}}) at=$&before
          echo "row {{library}} $&k $temperature $&rises $ramp $load $&delay $&transition $&level $&stack_up $&stack_down"
          destroy all
          setplot const
          let k = k + 1
        end
        setplot const
        let rises = rises - 1
      end
    end
  end
end
quit
.endc

.end
