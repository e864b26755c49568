{{title}}
* ---------------------------------------------------------------------------
* sweeps.sp              Output I-V, resistance, capacitance and V-t of a cell
* ---------------------------------------------------------------------------
{{options}}
{{models}}

{{cell_netlist}}

* one cell instance, each input from its own source: dc for the held
* states, pwl for the transients
vvdd       vdd     0       {{vdd}}
{{input_sources}}
{{cell_instance}}

* The output is forced through rforce, which is set to {{closed}} ohm for the
* I-V sweeps, the capacitance and the step, and to {{open}} ohm for .tf and
* the transients, so one instance serves every analysis. vsense sits on the
* cell side of rforce: on the other side its current would be read across
* rforce, in steps of 2e-10 A. vforce carries the 1 V ac drive of the
* capacitance and the pwl of the step.
vforce     out     0       dc 0 ac 1 pwl(0 0)
rforce     out     forced  {{closed}}
vsense     forced  y       0
iprobe     0       y       0
cload      y       0       {{first_load}}

.control
* input levels of each output state and each transient, in loop order; the
* held candidates come first, then the disabled vectors
{{state_levels}}
{{probe_levels}}
compose loads values {{loads}}
compose ramp_ends values {{ramp_ends}}
compose stops values {{stops}}
compose biases values {{biases}}

* Counters that outlive an analysis must be made before the first one, in
* the const plot, because each analysis makes a new current plot. Each plot
* is destroyed once its figures are echoed: vector look-ups slow down with
* every plot kept, which made the deck of hd ebufn_2 take over a third longer.
let ti = 0
let k = 0
let b = 0
let j = 0
let si = 0
let l = 0

* the biases as read, checked against those written
let bias_points = length(biases)
echo "bias_points = $&bias_points"
while b < bias_points
  let bias = biases[b]
  echo "bias_v$&b = $&bias"
  let b = b + 1
end

foreach t {{temperatures}}
  set temp = $t
  set tname = "t$&ti"
  echo "temp_{$tname} = $t"

  * Output I-V, current into the output pin. A disabled output leaks down to
  * 1e-14 A at 25 C, which the default gmin and abstol of 1e-12 would swamp,
  * so both are lowered for the disabled vectors and set back after them.
  alter rforce = {{closed}}
  let k = 0
  foreach s {{output_states}}
    if k = {{held_count}}
      option gmin = {{disabled_gmin}}
      option abstol = {{disabled_abstol}}
    end
    foreach pin {{pins}}
      alter vin_{$pin} dc = level_{$pin}[k]
    end
    dc vforce {{sweep_start}} {{sweep_stop}} {{sweep_step}}
    let current = vsense#branch
    let points = length(current)
    echo "iv_points_{$s}_{$tname} = $&points"
    let i = 0
    while i < points
      let value = current[i]
      echo "iv_{$s}_{$tname}_p$&i = $&value"
      let i = i + 1
    end
    destroy all
    * a disabled output left free settles at its floating level, a second
    * opinion on the zero crossing of its table
    if k >= {{held_count}}
      alter rforce = {{free}}
      op
      let free = v(y)
      echo "free_{$s}_{$tname} = $&free"
      destroy all
      alter rforce = {{closed}}
    end
    let k = k + 1
  end
  option gmin = 1e-12
  option abstol = 1e-12

  * Output capacitance C = Im(I)/(2 pi f) of the current into the output pin
  * under the ac drive, at each bias of each output state. The biases span
  * the I-V sweep, so below 0 V and above vdd the output junctions are
  * forward biased. cload is set to 0 F so that it does not count; the
  * transients set it again.
  alter cload = 0
  let k = 0
  foreach s {{output_states}}
    foreach pin {{pins}}
      alter vin_{$pin} dc = level_{$pin}[k]
    end
    let b = 0
    while b < {{bias_count}}
      alter vforce dc = biases[b]
      ac lin 1 {{ac_frequency}} {{ac_frequency}}
      let capacitance = imag(vsense#branch) / (2 * pi * {{ac_frequency}})
      echo "cout_{$s}_{$tname}_v$&b = $&capacitance"
      destroy all
      let b = b + 1
    end
    let k = k + 1
  end
  alter vforce dc = 0

  * Step charge at one point as a second opinion on the capacitance: the
  * forced output ramps by {{step_size}} V, and the DC current change is taken
  * out as a straight line in the output voltage between the settled currents
  * before and after the ramp.
  if ti = {{step_temperature}}
    foreach pin {{pins}}
      let from = level_{$pin}[{{step_state}}]
      compose wave values 0 $&from
      alter @vin_{$pin}[pwl] = wave
    end
    compose wave values 0 {{step_from}} {{step_start}} {{step_from}} {{step_end}} {{step_to}}
    alter @vforce[pwl] = wave
    alter vforce dc = {{step_from}}
    tran {{step_time_step}} {{step_stop}} 0 {{step_max_step}}
    let current = vsense#branch
    let end_point = length(current) - 1
    let before = current[0]
    let after = current[end_point]
    let excess = current - before - (after - before) * (v(out) - {{step_from}}) / {{step_size}}
    let charge = integ(excess)
    let capacitance = charge[end_point] / {{step_size}}
    echo "step_capacitance = $&capacitance"
    destroy all
    compose wave values 0 0
    alter @vforce[pwl] = wave
  end

  * small-signal output resistance at the cell's own rail
  alter rforce = {{open}}
  let k = 0
  foreach s {{held_states}}
    foreach pin {{pins}}
      alter vin_{$pin} dc = level_{$pin}[k]
    end
    tf v(y) iprobe
    let resistance = iprobe#input_impedance
    echo "rout_{$s}_{$tname} = $&resistance"
    destroy all
    let k = k + 1
  end

  * output crossings, fraction f/20 of the swing from the rail the output
  * leaves, for each arc, output edge, input slew and load; the input ramp
  * and the first window of probe j are ramp_ends[j] and stops[j]
  let j = 0
  foreach arc {{arcs}}
    foreach edge rise fall
      let si = 0
      while si < {{slew_count}}
        set sname = "s$&si"
        let l = 0
        while l < {{load_count}}
          * the ramp end goes in by index, as $& prints six digits only
          foreach pin {{pins}}
            let from = from_{$pin}[j]
            let to = to_{$pin}[j]
            compose wave values 0 $&from {{ramp_start}} $&from 0 $&to
            let wave[4] = ramp_ends[j]
            alter @vin_{$pin}[pwl] = wave
          end
          alter cload = loads[l]
          * The transient stops at its first point past 95 % of the swing and
          * past the input ramp, so that a strong cell's settled tail is not run
          * out to the window's end; ngspice notes each stop as "tran simulation
          * interrupted". A buffer at ff passes 95 % before its slowest input
          * reaches 50 %.
          let last_level = (rises[j] * 19 + (1 - rises[j])) * {{vdd}} / 20
          let ramp_end = ramp_ends[j]
          if rises[j] > 0.5
            stop when v(y) > $&last_level when time > $&ramp_end
          else
            stop when v(y) < $&last_level when time > $&ramp_end
          end
          * A window that ends before the output passes 95 % of its swing is
          * doubled, at most {{vt_doublings}} times; a weak cell at ss and -40 C
          * needs more than the window sized from hd inv_2.
          let vt_stop = stops[j]
          let longer = 0
          tran {{time_step}} $&vt_stop 0 {{max_step}}
          let last_level = (rises[j] * 19 + (1 - rises[j])) * {{vdd}} / 20
          let final = v(y)[length(v(y)) - 1]
          while (rises[j] * (final < last_level) + (1 - rises[j]) * (final > last_level)) > 0 and longer < {{vt_doublings}}
            destroy all
            let vt_stop = vt_stop * 2
            let longer = longer + 1
            tran {{time_step}} $&vt_stop 0 {{max_step}}
            let last_level = (rises[j] * 19 + (1 - rises[j])) * {{vdd}} / 20
            let final = v(y)[length(v(y)) - 1]
          end
          set p = "{$arc}_{$edge}_{$sname}_l$&l"
          let f = 1
          while f < 20
            let level = (rises[j] * f + (1 - rises[j]) * (20 - f)) * {{vdd}} / 20
            let crossing = 0
            unlet crossing
            meas tran crossing trig v(in_{$arc}) val={{input_half}} cross=1 targ v(y) val=$&level cross=1 > /dev/null
            echo "vt_{$p}_{$tname}_f$&f = $&crossing"
            let f = f + 1
          end
          destroy all
          * A stop met at a window's last point leaves a pause pending, which
          * the next analysis would take at its first point; a 1 ps transient
          * takes it here.
          delete all
          tran {{time_step}} {{time_step}}
          destroy all
          let l = l + 1
          let j = j + 1
        end
        let si = si + 1
      end
    end
  end

  let ti = ti + 1
end
.endc
.end
