okaloop wakeup: power-down release to a settled 32-cycle average at zero input, 40 MHz mode
.param period=25n halfmode=0 trim=6 release_time=0.1u
.include $ROOT/benches/modulator.inc

* zero differential input through matched source resistors
Vinp input_p 0 0.8
Vinn input_n 0 0.8

.control
set num_threads=1
tran 0.2n 15.2u 0 2n

let ones = (v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6)) / v(vdd)
linearize ones
let value = (2 * round(ones) - 7) / 7
let count = length(value)

* final value: mean of the last 512 cycles
let final = mean(value[count - 512, count - 1])

* last 32-cycle window whose average lies more than 1% FS from the final value
let release = 4
let last_bad = release
let index = release + 31
while index < count
  let window = mean(value[index - 31, index])
  if abs(window - final) > 0.01
    let last_bad = index
  end
  let index = index + 1
end
let settle = (last_bad + 1 - release) * 25e-3

echo "final average $&final (fraction of FS), last window outside 1% ends at sample $&last_bad"
echo "settle_us = $&settle"
.endc
.end
