* Source search for a set delivered power, shared by pce953 and load200k
* The deck sets target (W), amplitude (V peak), start (V), ceiling (V, the highest start of any
* run), settle_us (4 or 8, the length of a settled run) and coarse (1 for steps of at most
* 40 ps, 0 for 20 ps) in a .control block ahead of this
* include, and writes its table afterwards when settled is 1, from the vectors of the last run.
* A deck that also sets gate_node, the limiter's gate, pins it at the parameter gstart, from
* gate_start (V, or gnd if unset) in the first run and where the run before left it in each
* later one, as it starts the store.
* In an included file ngspice takes a $ after a blank for the start of a comment, so every
* substitution here follows a bracket, an equals sign or a quote.

.control
set found = 0
set settled = 0
set log_slope = 2
set last = 0
set gstart = 0
if ($?gate_start)
  set gstart = "$gate_start"
end

* Short runs bring the source within 0.03 dB of its target, well inside the settled runs' 0.07 dB,
* because a settled run that misses costs several short ones. A deck on coarse steps may set
* short_runs to 1 for short runs of 1 us in place of 1.5 us, and search_db to accept a short run
* at more than 0.03 dB.
if ($?search_db)
  let search_limit = ($search_db)
else
  let search_limit = 0.03
end
set search_limit_db = "$&search_limit"
repeat 8
  if ($found = 0)
    alterparam vpk=$amplitude
    alterparam vstart=$start
    if ($?gate_node)
      alterparam gstart=$gstart
    end
    reset
    let power_from = 1e-6
    let stop = 1.5e-6
    let spacing = 0.5e-6
    if ($?short_runs)
      tran 20p 1u 0 40p
      let power_from = 0.6e-6
      let stop = 1e-6
      let spacing = 0.3e-6
    else
      if ($coarse = 1)
        tran 20p 1.5u 0 40p
      else
        tran 20p 1.5u 0 20p
      end
    end
    * three levels 0.1 us long, equally spaced, the last at the end of the run
    let late_from = stop - 0.1e-6
    let middle_to = stop - spacing
    let middle_from = middle_to - 0.1e-6
    let early_to = middle_to - spacing
    let early_from = early_to - 0.1e-6
    let power = v(rf) * i(v.xsource.vport)
    meas tran delivered avg power from=$&power_from to=$&stop
    meas tran early avg v(store) from=$&early_from to=$&early_to
    meas tran middle avg v(store) from=$&middle_from to=$&middle_to
    meas tran late avg v(store) from=$&late_from to=$&stop
    if ($?gate_node)
      meas tran gate_late avg v($gate_node) from=$&late_from to=$&stop
      set gstart = "$&gate_late"
    end

    * The store settles as one exponential, so three equally spaced levels give its final value.
    let bend = early + late - 2 * middle
    let level = late
    if abs(bend) > 1e-4
      let level = (early * late - middle * middle) / bend
    end
    if level < 0.5 * late | level > 2 * late
      let level = late
    end
    * A level past the ceiling means the store was still moving fast, often with the limiter
    * catching up, so such a run does not end the search even on target: the next one starts at
    * the ceiling and reads the level again, which is cheaper than a settled run that misses.
    let capped = 0
    if level > ($ceiling)
      let level = ($ceiling)
      let capped = 1
    end

    * Damped step: the power's slope against amplitude on a log scale comes from the last two
    * runs, held within 1.5 to 6, and the step takes 80% of the way, at most a factor 1.5.
    * A detuned match makes that slope far from 2, and a full step then oscillates.
    let log_amplitude = ln($amplitude)
    let log_power = ln(delivered)
    let slope = ($log_slope)
    if ($last = 1)
      let run = log_amplitude - ($last_amplitude)
      if abs(run) > 1e-3
        let slope = (log_power - ($last_power)) / run
      end
    end
    if slope < 1.5
      let slope = 1.5
    end
    if slope > 6
      let slope = 6
    end
    let error = abs(10 * log10(delivered / ($target)))
    let step = 0.8 * ln(($target) / delivered) / slope
    if step > 0.4
      let step = 0.4
    end
    if step < -0.4
      let step = -0.4
    end
    let next_amplitude = ($amplitude) * exp(step)
    let next_start = level * exp(step * slope / 2)
    if next_start > ($ceiling)
      let next_start = ($ceiling)
    end
    echo "search vpk $amplitude store $&level error_db $&error slope $&slope"
    set last = 1
    set last_amplitude = "$&log_amplitude"
    set last_power = "$&log_power"
    set log_slope = "$&slope"
    if error < ($search_limit_db) & capped < 0.5
      set found = 1
      set start = "$&level"
    else
      set amplitude = "$&next_amplitude"
      set start = "$&next_start"
    end
    destroy all
  end
end

* Settled runs: the store starts where the last run was heading and the source is trimmed
* with the same damped step until the delivered power is on target and the store has stopped
* moving, at half the drift that the measurement allows. Each lasts settle_us.
repeat 5
  if ($settled = 0)
    alterparam vpk=$amplitude
    alterparam vstart=$start
    if ($?gate_node)
      alterparam gstart=$gstart
    end
    reset
    if ($coarse = 1)
      if ($settle_us = 4)
        tran 20p 4u 0 40p
      else
        tran 20p 8u 0 40p
      end
    else
      if ($settle_us = 4)
        tran 20p 4u 0 20p
      else
        tran 20p 8u 0 20p
      end
    end
    let stop = ($settle_us) * 1e-6
    let window = stop - 1e-6
    let early_from = stop - 2.1e-6
    let early_to = stop - 2e-6
    let middle_from = stop - 1.1e-6
    let late_from = stop - 0.1e-6
    let power = v(rf) * i(v.xsource.vport)
    meas tran delivered avg power from=$&window to=$&stop
    meas tran early avg v(store) from=$&early_from to=$&early_to
    meas tran middle avg v(store) from=$&middle_from to=$&window
    meas tran late avg v(store) from=$&late_from to=$&stop
    if ($?gate_node)
      meas tran gate_late avg v($gate_node) from=$&late_from to=$&stop
      set gstart = "$&gate_late"
    end
    let bend = early + late - 2 * middle
    let level = late
    if abs(bend) > 1e-4
      let level = (early * late - middle * middle) / bend
    end
    if level < 0.8 * late | level > 1.25 * late
      let level = late
    end
    if level > ($ceiling)
      let level = ($ceiling)
    end
    let error = abs(10 * log10(delivered / ($target)))
    let drift = abs(late - middle) / late
    echo "settled vpk $amplitude store $&late error_db $&error drift_per_us $&drift"
    if error < 0.07 & drift < 1e-3
      set settled = 1
    else
      let step = 0
      if error >= 0.07
        let step = 0.8 * ln(($target) / delivered) / ($log_slope)
      end
      if step > 0.2
        let step = 0.2
      end
      if step < -0.2
        let step = -0.2
      end
      let next_amplitude = ($amplitude) * exp(step)
      let next_start = level * exp(step * ($log_slope) / 2)
      if next_start > ($ceiling)
        let next_start = ($ceiling)
      end
      set amplitude = "$&next_amplitude"
      set start = "$&next_start"
      destroy all
    end
  end
end
.endc
