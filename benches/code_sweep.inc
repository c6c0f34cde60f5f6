* Output at every trim code at 27 C, then the code nearest 5 uA, which the fixture is left at.
* Needs the DC fixture.
option temp=27
let logic_high = @vlogic[dc]
let currents = vector(32)
let best = 0
let code = 0
while code < 33
  let applied = code
  if code = 32
    let applied = best
  end
  let level4 = floor(applied/16)*logic_high
  let level3 = (floor(applied/8) - 2*floor(applied/16))*logic_high
  let level2 = (floor(applied/4) - 2*floor(applied/8))*logic_high
  let level1 = (floor(applied/2) - 2*floor(applied/4))*logic_high
  let level0 = (applied - 2*floor(applied/2))*logic_high
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  if code < 32
    op
    let core = v(xdut.b)
    let reading = i(vout)
    if core < 0.1 or core > 1.5 or reading < 0.5e-6 or reading > 30e-6
      echo Error: false operating point at code $&code
    end
    let currents[code] = reading
  end

  * once every code is read, check the steps and pick the nearest code
  if code = 31
    let steps = currents[1,31] - currents[0,30]
    let unit = mean(steps)
    if vecmin(steps) < 0.5*unit or vecmax(steps) > 1.5*unit
      echo Error: uneven trim steps, a false operating point in the code sweep
    end
    let index = 1
    while index < 32
      if abs(currents[index] - 5e-6) < abs(currents[best] - 5e-6)
        let best = index
      end
      let index = index + 1
    end
  end
  let code = code + 1
end
