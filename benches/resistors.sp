crisp-chop resistors over temperature

* Drive each resistor with 0.1 V
* ngspice builds the res_xhigh_po body as a behavioral resistor and drops its temperature coefficient,
* so its three values come out equal. The res_high_po body is a plain resistor and keeps its own.
vxhigh xhigh 0 0.1
xxhigh xhigh 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=24.8 $ gm-stage degeneration
vhigh high 0 0.1
xhigh high 0 0 sky130_fd_pr__res_high_po w=0.35 l=1950 $ Rz
vbias bias 0 0.1
xbias bias 0 0 sky130_fd_pr__res_high_po w=0.35 l=110 $ bias core
vvcn vcn 0 0.1
xvcn vcn 0 0 sky130_fd_pr__res_high_po w=0.35 l=500 $ vcn level shift

.control
set num_threads=1

* Solve each temperature in turn
* option temp replaces the header's .temp for every op that follows.
foreach celsius -40 27 85
  option temp=$celsius
  op
  if $celsius < 0
    set tag = m40
  else
    set tag = $celsius
  end
  let xhigh_kohm = -0.1/i(vxhigh)/1e3
  let high_mohm = -0.1/i(vhigh)/1e6
  let bias_kohm = -0.1/i(vbias)/1e3
  let vcn_kohm = -0.1/i(vvcn)/1e3
  echo "xhigh_kohm_$tag = $&xhigh_kohm"
  echo "high_mohm_$tag = $&high_mohm"
  echo "bias_kohm_$tag = $&bias_kohm"
  echo "vcn_kohm_$tag = $&vcn_kohm"
  set rz_$tag = "$&high_mohm"
end

* Rz's mean coefficient from -40 to 85 C
let rz_tempco_ppm = ($rz_85 - $rz_m40)/$rz_27/125*1e6
echo "rz_tempco_ppm = $&rz_tempco_ppm"
.endc
.end
