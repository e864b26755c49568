{{title}}
* ---------------------------------------------------------------------------
* sweeps.sp              Output I-V, output resistance and V-t of a cell
* ---------------------------------------------------------------------------
{{options}}
.lib {{model_library}} {{process}}

{{cell_netlist}}

* one cell instance, each input from its own source: dc for the held
* states, pwl for the transients
vvdd       vdd     0       {{vdd}}
{{input_sources}}
{{cell_instance}}

* The output is forced through rforce, which is set to {{closed}} ohm for the
* I-V sweeps and to {{open}} ohm for .tf and the transients, so one instance
* serves every analysis. vsense sits on the cell side of rforce: on the other
* side its current would be read across rforce, in steps of 2e-10 A.
vforce     out     0       0
rforce     out     forced  {{closed}}
vsense     forced  y       0
iprobe     0       y       0
cload      y       0       {{first_load}}

.control
* input levels of each held state and each transient, in loop order
{{state_levels}}
{{probe_levels}}
compose loads values {{loads}}

* Counters that outlive an analysis must be made before the first one, in
* the const plot, because each analysis makes a new current plot. Each plot
* is destroyed once its figures are echoed: vector look-ups slow down with
* every plot kept.
let ti = 0
let k = 0
let j = 0
let l = 0
foreach t {{temperatures}}
  set temp = $t
  set tname = "t$&ti"
  echo "temp_{$tname} = $t"

  * output I-V, current into the output pin
  alter rforce = {{closed}}
  let k = 0
  foreach s {{states}}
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
    let k = k + 1
  end

  * small-signal output resistance at the cell's own rail
  alter rforce = {{open}}
  let k = 0
  foreach s {{states}}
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
  * leaves, for each arc, output edge and load
  let j = 0
  foreach arc {{arcs}}
    foreach edge rise fall
      let l = 0
      while l < {{load_count}}
        foreach pin {{pins}}
          let from = from_{$pin}[j]
          let to = to_{$pin}[j]
          compose wave values 0 $&from {{ramp_start}} $&from {{ramp_end}} $&to
          alter @vin_{$pin}[pwl] = wave
        end
        alter cload = loads[l]
        tran {{time_step}} {{stop_time}} 0 {{max_step}}
        set p = "{$arc}_{$edge}_l$&l"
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
        let l = l + 1
        let j = j + 1
      end
    end
  end

  let ti = ti + 1
end
.endc
.end
