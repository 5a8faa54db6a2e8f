jalcar comparator offset
.include $ROOT/cells/channel.spice
.param difference=0

* three decisions at the calibration's 5 MHz, the last one read
vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 100n 0.2n 0.2n 99.8n 200n)
rclk clk_source clk_in 100
xclock clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* holds split about the reference level
* The 1 TOhm feeds set the operating point and leave the holds floating
* for the decisions, as the sample gates do in the channel.
vinp inp_source 0 {0.75 + difference / 2}
vinn inn_source 0 {0.75 - difference / 2}
rinp inp_source inp 1e12
rinn inn_source inn 1e12
chold inp 0 3.35p
cref_hold inn 0 3.35p

xcomparator vdd 0 clk inp inn dec comparator
cdec dec 0 10f

* KLU for the transient, it breaks only .noise
.option klu

.control
save v(dec) v(vdd)

* bisection on the input difference, dec high when inp wins
* eleven halvings of +/-8 mV leave 8 uV
set low = -8e-3
set high = 8e-3
set step = 0
while $step lt 11
  let middle = ($low + $high) / 2
  alterparam difference = $&middle
  reset
  tran 0.05n 600n 0 0.1n
  let last = length(v(dec)) - 1
  let inp_wins = v(dec)[last] gt v(vdd)[last] / 2
  if inp_wins
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
  let step = $step + 1
  set step = "$&step"
end

let comparator_offset_mv = ($low + $high) / 2 * 1000
echo "comparator_offset_mv = $&comparator_offset_mv"
.endc
.end
