okaloop wakeup: power-down release to a settled 32-cycle average at zero input, 40 MHz mode
.param period=25n halfmode=0 trim=6 release_time=0.1u
.include $ROOT/benches/modulator.inc

* zero differential input through matched source resistors
Vinp input_p 0 0.8
Vinn input_n 0 0.8

.control
set num_threads=1
tran 25n 8.5u 0 4n

let supply = v(vdd)[0]
set supply_volts = "$&supply"
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
let ones = (v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6)) / $supply_volts
let value = (2 * floor(ones + 0.5) - 7) / 7
let count = 0
let count = length(value)

* final value: mean of the last 256 cycles; a record too short gives no figure
if count > 300
  let final = mean(value[count - 256, count - 1])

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
end
.endc
.end
