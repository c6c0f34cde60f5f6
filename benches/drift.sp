indwidref drift: trim search at 27 C, then the trimmed code from -40 to 125 C
.include benches/dc_fixture.inc

* The ramp serves only a transient that settles a point the DC solver got wrong.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vout iout 0 1.2

* A conductance of 1e-15 S from every node to ground, 5 fA at 5 V, far under any current read
* here. Without it, direct Newton iteration at -40 C overflowed the body equation of a segment of
* the drawn start-up's pull-up, 30 series segments of the kit's poly resistor, in two mismatch
* samples; with it the same deck reads the same drift to 1e-6 and stops on no error.
.option rshunt=1e15

.control
set num_threads=1
option numdgt=8
.include benches/code_sweep.inc
print best

* Each temperature is solved on its own, from 25 C outwards. A point more than 10% from its
* neighbour (the first one from the code sweep's 27 C reading), or one that bends the curve by
* more than 1%, is a false operating point of the poly resistor's model. A unit caught in one
* loses about 2% of the output and leaves the core alone, so only the bend shows it. Such a
* point is settled again by a power-up transient from zero, whose answer then stands.
setplot const
let celsius = vector(34)*5 - 40
let output = vector(34)
let doubtful = vector(34)*0
let point = 0
let temperature = 0
let value = 0
let ratio = 0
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
  let output[point] = i(vout)
  let neighbour = currents[best]
  if index > 0
    let beside = point - 1
    if point < middle
      let beside = point + 1
    end
    let neighbour = output[beside]
  end
  if abs(output[point]/neighbour - 1) > 0.1
    let doubtful[point] = 1
  end
  let index = index + 1
end

setplot const
let pass = 0
let settled_points = 0
while pass < 2
  let point = 1
  while point < 33
    let bend = output[point - 1] - 2*output[point] + output[point + 1]
    if abs(bend/output[point]) > 0.01
      let doubtful[point] = 1
    end
    let point = point + 1
  end
  if abs((output[0] - 2*output[1] + output[2])/output[1]) > 0.01
    let doubtful[0] = 1
  end
  if abs((output[33] - 2*output[32] + output[31])/output[32]) > 0.01
    let doubtful[33] = 1
  end

  let point = 0
  while pass = 0 and point < 34
    if doubtful[point] > 0
      let temperature = celsius[point]
      option temp=$&temperature
      tran 50n 60u 0 200n uic
      meas tran value avg i(vout) from=55u to=60u
      meas tran earlier avg i(vout) from=45u to=50u
      if abs(value/earlier - 1) > 5e-4
        echo Error: the settling transient at $&temperature C still moves
      end
      let output[point] = value
      let doubtful[point] = 0
      let settled_points = settled_points + 1
    end
    let point = point + 1
  end
  let pass = pass + 1
end

print celsius output > drift_curve.txt

let drift_pct = 100*(vecmax(output) - vecmin(output))/mean(output)
let middle_range = output[8,28]
let drift_0_100_pct = 100*(vecmax(middle_range) - vecmin(middle_range))/mean(middle_range)
let cold_ua = 1e6*output[0]
let hot_ua = 1e6*output[33]

.include benches/drift_fit.inc
print drift_pct drift_0_100_pct cold_ua hot_ua tilt_pct bow_pct settled_points

* V_SD of M4 and of one base unit of the array at -40, 27 and 125 C, at the code in use. Each
* reading must fall on the drift curve, or it came from another operating point, which is then
* settled again by a power-up transient from zero and read at its end.
setplot const
let vsd = vector(6)
let slot = 0
let expected = 0
foreach temperature -40 27 125
  option temp=$temperature
  op
  let vsd[slot] = v(vdd) - v(xdut.xcore.m4_drain)
  let vsd[slot + 1] = "xdut.xarray.source_base[0]" - v(xdut.xarray.summed)
  let expected = output[0]
  if $temperature = 27
    let expected = 0.6*output[13] + 0.4*output[14]
  end
  if $temperature = 125
    let expected = output[33]
  end
  if abs(i(vout)/expected - 1) > 0.01
    tran 50n 60u 0 200n uic
    let last = length(time) - 1
    let settled_output = i(vout)
    let settled_m4 = v(xdut.xcore.m4_drain)
    let settled_source = "xdut.xarray.source_base[0]"
    let settled_summed = v(xdut.xarray.summed)
    let settled_vdd = v(vdd)
    let vsd[slot] = settled_vdd[last] - settled_m4[last]
    let vsd[slot + 1] = settled_source[last] - settled_summed[last]
    if abs(settled_output[last]/expected - 1) > 0.01
      echo Error: the V_SD reading at $temperature C is off the drift curve
    end
  end
  let slot = slot + 2
end
setplot const
let m4_vsd_cold = vsd[0]
let unit_vsd_cold = vsd[1]
let m4_vsd_trim = vsd[2]
let unit_vsd_trim = vsd[3]
let m4_vsd_hot = vsd[4]
let unit_vsd_hot = vsd[5]
print m4_vsd_cold unit_vsd_cold m4_vsd_trim unit_vsd_trim m4_vsd_hot unit_vsd_hot
.endc
.end
