jalcar trim dac steps
.param code=0

* supply, and the folding nodes held near the top of the swing
vsupply vdd 0 {vdd}
vfold_a fold_a 0 {vdd - 0.3}
vfold_b fold_b 0 {vdd - 0.3}

* vbn from a diode like the ota's reference, ten 3 um fingers at 5 uA
iref vdd vbn 5u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=30 l=8 nf=10 ad=5.22 as=5.22 pd=39.48 ps=39.48

* code bits, trim0 the least significant
vtrim0 trim0 0 {vdd * (floor(code) - 2 * floor(code / 2))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}

* filter bypass open, as after the bias wait
vbias_fast bias_fast 0 0

xdac vdd 0 vbn bias_fast trim4 trim3 trim2 trim1 trim0 fold_a fold_b trim_dac

.control
save i(vfold_a) i(vfold_b)

* the sources deliver the sunk currents, so both read negative
set total = 0
set smallest = 1
set largest = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  op
  let difference = (i(vfold_b) - i(vfold_a)) * 1e6
  if $code gt 0
    let step = difference - $before
    let total = $total + step
    set total = "$&total"
    if step lt $smallest
      set smallest = "$&step"
    end
    if step gt $largest
      set largest = "$&step"
    end
  end
  set before = "$&difference"
end

let mean = $total / 31
let monotonic = $smallest gt 0
echo "dac_step_ua = $&mean"
echo "dac_step_min_ua = $smallest"
echo "dac_step_max_ua = $largest"
echo "dac_monotonic = $&monotonic"
.endc
.end
