* A jump of more than 10% between neighbouring points of a sweep is a false operating point
let neighbours = length(output) - 1
let jumps = abs(output[1,neighbours] - output[0,neighbours-1])/abs(output[0,neighbours-1])
if vecmax(jumps) > 0.1
  echo Error: the output jumps by more than 10% between sweep points, a false operating point
end
