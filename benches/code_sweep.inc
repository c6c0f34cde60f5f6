* Output at every trim code at 27 C, then the code nearest 5 uA, which the fixture is left at.
* Needs the DC fixture and a vdd source (vsupply) that ramps from 0 for the settling transient.
option temp=27
let logic_high = @vlogic[dc]
let currents = vector(32)
let settled_codes = 0
let best = 0
let code = 0
let applied = 0
let reading = 0
let core = 0
let pass = 0

* Pass 0 solves every code with op. A code whose nodes or current are implausible, or whose
* current per unit strays by more than 10% from the others, may be the poly resistor's false
* operating point, so pass 1 settles it again with a power-up transient at that code. The
* transient starts from zero (uic), because an operating point at t = 0 can itself be false and
* the transient then keeps it. Its value is its last 5 us, and it must be flat by then. What
* the transient gives is the circuit's own answer, so it stands even if a step stays uneven,
* and uneven_steps counts those.
let doubtful = vector(32)*0
while pass < 2
  let code = 0
  while code < 32
    if pass = 0 or doubtful[code] > 0
      let applied = code
      .include benches/apply_code.inc
      if pass = 0
        op
        let core = v(xdut.b)
        let reading = i(vout)
        let pbias_v = v(xdut.pbias)
      else
        tran 50n 60u 0 200n uic
        meas tran core avg v(xdut.b) from=55u to=60u
        meas tran reading avg i(vout) from=55u to=60u
        meas tran earlier avg i(vout) from=45u to=50u
        meas tran pbias_v avg v(xdut.pbias) from=55u to=60u
        if abs(reading/earlier - 1) > 5e-4
          echo Error: the settling transient at code $&code still moves
        end
        let settled_codes = settled_codes + 1
      end
      let currents[code] = reading
      let doubtful[code] = 0
      if core < 0.1 or core > 1.5 or pbias_v < 0.5 or pbias_v > 6
        let doubtful[code] = 1
      end
      if reading < 0.5e-6 or reading > 30e-6
        let doubtful[code] = 1
      end
    end
    let code = code + 1
  end

  * current per unit, 28 base units and the code's own
  let units = vector(32) + 28
  let unit_share = currents/units
  let share_mean = mean(unit_share)
  let code = 0
  while code < 32
    if abs(unit_share[code]/share_mean - 1) > 0.1
      let doubtful[code] = 1
    end
    let code = code + 1
  end

  * A unit caught in a false point loses its current without moving the core, which shows as
  * one step near zero and the next near two steps, so both ends of an uneven step are doubtful.
  let steps = currents[1,31] - currents[0,30]
  let step_mean = mean(steps)
  let code = 0
  while code < 31
    if steps[code] < 0.5*step_mean or steps[code] > 1.5*step_mean
      let doubtful[code] = 1
      let doubtful[code + 1] = 1
    end
    let code = code + 1
  end
  let pass = pass + 1
end

let uneven_steps = 0
let code = 0
while code < 31
  if steps[code] < 0.5*step_mean or steps[code] > 1.5*step_mean
    let uneven_steps = uneven_steps + 1
  end
  let code = code + 1
end

* nearest code, left applied
let code = 1
while code < 32
  if abs(currents[code] - 5e-6) < abs(currents[best] - 5e-6)
    let best = code
  end
  let code = code + 1
end
let applied = best
.include benches/apply_code.inc
