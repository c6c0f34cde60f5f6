indwidref drift: trim search at 27 C, then the trimmed code from -40 to 125 C
.include benches/dc_fixture.inc

* The ramp serves only a transient that settles a point the DC solver got wrong.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vout iout 0 1.2

.control
set num_threads=1
option numdgt=8
.include benches/code_sweep.inc
print best

* Each temperature is solved on its own, from 25 C outwards. A point more than 10% from its
* neighbour, or the first one from the code sweep's 27 C reading, is a false operating point of
* the poly resistor's model, so it is settled again by a power-up transient, and the run fails
* if that does not agree either.
setplot const
let celsius = vector(34)*5 - 40
let output = vector(34)
let share = vector(34)
let point = 0
let temperature = 0
let value = 0
let beside = 0
let neighbour = 0
let middle = 13
let order = vector(34)
let index = 0
while index < 34
  if index < 21
    let order[index] = middle + index
  else
    let order[index] = middle - (index - 20)
  end
  let index = index + 1
end
let index = 0
while index < 34
  let point = order[index]
  let temperature = celsius[point]
  option temp=$&temperature
  op
  let value = i(vout)
  let neighbour = currents[best]
  if index > 0
    let beside = point - 1
    if point < middle
      let beside = point + 1
    end
    let neighbour = output[beside]
  end
  if abs(value/neighbour - 1) > 0.1
    tran 50n 40u 0 200n
    let settled = i(vout)
    let value = settled[length(settled) - 1]
    if abs(value/neighbour - 1) > 0.1
      echo Error: false operating point at $&temperature C
    end
  end
  let output[point] = value
  let share[point] = value/@m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]
  let index = index + 1
end

print celsius output share > drift_curve.txt
print celsius share

let drift_pct = 100*(vecmax(output) - vecmin(output))/mean(output)
let middle_range = output[8,28]
let drift_0_100_pct = 100*(vecmax(middle_range) - vecmin(middle_range))/mean(middle_range)
* output over the current of M4 (through M2): the copy ratio alone
let share_drift_pct = 100*(vecmax(share) - vecmin(share))/mean(share)
let cold_ua = 1e6*output[0]
let hot_ua = 1e6*output[33]
print drift_pct drift_0_100_pct share_drift_pct cold_ua hot_ua
.endc
.end
