* Quadratic fit about 42.5 C on x from -1 to 1. The grid is symmetric, so the straight-line slope
* is the fit's linear term. tilt_pct is its rise over the range and bow_pct the concave depth at
* both ends, both as shares of the fit's centre value.
let x = (celsius - 42.5)/82.5
let y = output/mean(output)
let x2_mean = mean(x*x)
let x4_mean = mean(x*x*x*x)
let curvature = (mean(x*x*y) - x2_mean*mean(y))/(x4_mean - x2_mean*x2_mean)
let centre = mean(y) - curvature*x2_mean
let tilt_pct = 100*2*mean(x*y)/x2_mean/centre
let bow_pct = -100*curvature/centre
