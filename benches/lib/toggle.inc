* ------------------------------------------------------------------------------
* toggle.inc   Logic waveform from toggle times
* ------------------------------------------------------------------------------
*
* Control-section code. Builds the const vector wave, a PWL that starts at 0
* and toggles between 0 and vsup, with 100 ps edges, at each time of the const
* vector toggles (one period, an even count), repeated repeats times every
* period seconds.

setplot const
let toggle_count = length(toggles)
let wave  = vector(2 + 4*toggle_count*repeats)*0
let at    = 2
let level = 0
let rep   = 0
while rep lt repeats
  let toggle_index = 0
  while toggle_index lt toggle_count
    let wave[at] = rep*period + toggles[toggle_index]
    let at = at + 1
    let wave[at] = level
    let at = at + 1
    let wave[at] = rep*period + toggles[toggle_index] + 100p
    let level = vsup - level
    let at = at + 1
    let wave[at] = level
    let at = at + 1
    let toggle_index = toggle_index + 1
  end
  let rep = rep + 1
end
setplot
