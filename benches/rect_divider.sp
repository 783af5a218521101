* rect_divider: capacitive divider of the pump's RF-coupled nodes at 900 MHz

* RF driven, VOUT held at 1.0 V, the operating point of the held benches, so every junction
* sits at the bias it has when the pump is judged
vrf rf 0 dc 0 ac 1
vout vout 0 1.0
xdut rf vout vplate 0 lentune_rect

* ideal ladder bias through 1 H chokes, which are open at 900 MHz, so only the cell loads each node
vbias1 bias1 0 0.0625
lbias1 bias1 xdut.n1 1
vbias2 bias2 0 0.1250
lbias2 bias2 xdut.n2 1
vbias3 bias3 0 0.1875
lbias3 bias3 xdut.n3 1
vbias4 bias4 0 0.2500
lbias4 bias4 xdut.n4 1
vbias5 bias5 0 0.3125
lbias5 bias5 xdut.n5 1
vbias6 bias6 0 0.3750
lbias6 bias6 xdut.n6 1
vbias7 bias7 0 0.4375
lbias7 bias7 xdut.n7 1
vbias8 bias8 0 0.5000
lbias8 bias8 xdut.n8 1
vbias9 bias9 0 0.5625
lbias9 bias9 xdut.n9 1
vbias10 bias10 0 0.6250
lbias10 bias10 vplate 1
vbias11 bias11 0 0.6875
lbias11 bias11 xdut.n11 1
vbias12 bias12 0 0.7500
lbias12 bias12 xdut.n12 1
vbias13 bias13 0 0.8125
lbias13 bias13 xdut.n13 1
vbias14 bias14 0 0.8750
lbias14 bias14 xdut.n14 1
vbias15 bias15 0 0.9375
lbias15 bias15 xdut.n15 1

* test capacitors, switched in one node at a time to find each node's C_AC
ctest1 xdut.n1 0 1e-21
ctest3 xdut.n3 0 1e-21
ctest5 xdut.n5 0 1e-21
ctest7 xdut.n7 0 1e-21
ctest9 xdut.n9 0 1e-21
ctest11 xdut.n11 0 1e-21
ctest13 xdut.n13 0 1e-21
ctest15 xdut.n15 0 1e-21

.ac lin 1 900e6 900e6

.control
set num_threads=1
set ctest = 100e-15
set alpha_min = 1
set measured = 0

* alpha with the test capacitor out, then in; a failed let keeps the old value, so each
* reading starts from -1 and only positive ones count
foreach k 1 3 5 7 9 11 13 15
  let a = -1
  let a_test = -1
  ac lin 1 900e6 900e6
  let a = abs(v(xdut.n$k)) / abs(v(rf))
  set alpha_now = "$&a"
  alter ctest$k = $ctest
  ac lin 1 900e6 900e6
  let a_test = -1
  let a_test = abs(v(xdut.n$k)) / abs(v(rf))
  alter ctest$k = 1e-21

  let a = $alpha_now
  if a > 0 & a_test > 0 & a_test < a
    let c_ac = $ctest / (1 / a_test - 1 / a)
    let c_par = c_ac * (1 / a - 1)
    let alpha_pct = 100 * a
    let c_ac_ff = 1e15 * c_ac
    let c_par_ff = 1e15 * c_par
    echo "node n$k: alpha $&alpha_pct %, C_AC $&c_ac_ff fF, C_par $&c_par_ff fF"
    let count = $measured + 1
    set measured = "$&count"
    let alpha_min = $alpha_min
    if a < alpha_min
      set alpha_min = "$&a"
    end
  else
    echo "node n$k: not measured"
  end
end

if $measured = 8
  let alpha_min_pct = 100 * $alpha_min
  echo "alpha_min_pct = $&alpha_min_pct"
else
  echo "rect_divider: $measured of 8 nodes measured, no figure"
end
.endc
.end
