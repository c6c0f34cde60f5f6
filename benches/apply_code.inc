* trim pins at code "applied", from the logic level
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
