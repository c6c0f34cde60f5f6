* Mean of the measured current over the last 2 us of each of the 11 steps, into "output".
* The deck sets "measured" to the expression and runs the transient first.
setplot const
let output = vector(11)
let level = 0
let start = 0
let stop = 0
setplot tran1
while level < 11
  let stop = 25e-6 + 8e-6*level
  let start = stop - 2e-6
  meas tran settled avg $measured from=$&start to=$&stop
  let output[level] = settled
  let level = level + 1
end
.include benches/smooth.inc
