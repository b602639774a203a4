* ------------------------------------------------------------------------------
* stair.inc   Control voltage staircase
* ------------------------------------------------------------------------------
*
* Control-section code. Loads vctl with the const vector levels, each held for
* dwell seconds from t = onset (the first level also before it), with 100 ps
* steps between them.

let stair_count = length(levels)
let stair = vector(4*stair_count)
let step_index = 0
while step_index lt stair_count
  let at = 4*step_index
  let stair[at] = onset + step_index*dwell
  let at = at + 1
  let stair[at] = levels[step_index]
  let at = at + 1
  let stair[at] = onset + (step_index + 1)*dwell - 100p
  let at = at + 1
  let stair[at] = levels[step_index]
  let step_index = step_index + 1
end
alter @vctl[pwl] = stair
