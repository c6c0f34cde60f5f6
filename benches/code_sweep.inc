* Output at every trim code at 27 C, then the code nearest 5 uA. Needs the DC fixture.
let logic_high = @vlogic[dc]
let currents = vector(32)
let code = 0
while code < 32
  let level4 = floor(code/16)*logic_high
  let level3 = (floor(code/8) - 2*floor(code/16))*logic_high
  let level2 = (floor(code/4) - 2*floor(code/8))*logic_high
  let level1 = (floor(code/2) - 2*floor(code/4))*logic_high
  let level0 = (code - 2*floor(code/2))*logic_high
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  dc temp 27 27 1
  let core = v(xdut.b)
  let output = i(vout)
  if core < 0.1 or core > 1.5 or output < 0.5e-6 or output > 30e-6
    echo Error: false operating point at code $&code
  end
  let currents[code] = output
  let code = code + 1
end

* every step is one unit, so an uneven step is a false operating point
let steps = currents[1,31] - currents[0,30]
let unit = mean(steps)
if vecmin(steps) < 0.5*unit or vecmax(steps) > 1.5*unit
  echo Error: uneven trim steps, a false operating point in the code sweep
end

let best = 0
let index = 1
while index < 32
  if abs(currents[index] - 5e-6) < abs(currents[best] - 5e-6)
    let best = index
  end
  let index = index + 1
end

* leave the fixture at the best code
let level4 = floor(best/16)*logic_high
let level3 = (floor(best/8) - 2*floor(best/16))*logic_high
let level2 = (floor(best/4) - 2*floor(best/8))*logic_high
let level1 = (floor(best/2) - 2*floor(best/4))*logic_high
let level0 = (best - 2*floor(best/2))*logic_high
alter vcode4 dc = $&level4
alter vcode3 dc = $&level3
alter vcode2 dc = $&level2
alter vcode1 dc = $&level1
alter vcode0 dc = $&level0
