* toggle_known.sp   Logic waveform from toggle times

vq q_src 0 pwl(0 0)
rq q_src q 1k
rload q 0 1meg

.control
setplot const
let vsup    = 1.8
let period  = 10n
let repeats = 2
compose toggles values 2n 5n 6n 10n
setplot
.include ../../benches/lib/toggle.inc
alter @vq[pwl] = wave
tran 10p 20n
let index = 0
foreach at 1n 3n 5.5n 8n 11n 13n 15.5n 18n
  let sample = 0
  meas tran sample find v(q_src) at=$at
  echo "raw level $&index $&sample"
  let index = index + 1
end
.endc
.end
