lentune_bank capacitance at RF for every trim code, 900 MHz
.param b3=0 b2=0 b1=0 b0=0

vrf rf 0 dc 0 ac 1
vout vout 0 {vdd}
vplate vplate 0 {0.625 * vdd}

* trim straps to VOUT or VSS
vs3 s3 0 {b3 * vdd}
vs2 s2 0 {b2 * vdd}
vs1 s1 0 {b1 * vdd}
vs0 s0 0 {b0 * vdd}
rs3 s3 t3 100
rs2 s2 t2 100
rs1 s1 t1 100
rs0 s0 t0 100

xbank rf vout vplate t3 t2 t1 t0 0 lentune_bank

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code / 8)
  let bit2 = floor($code / 4) - 2 * bit3
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  ac lin 1 900meg 900meg
  let cap_ff = 1e15 * imag(-i(vrf)) / (2 * pi * 900e6)
  let g_us = 1e6 * real(-i(vrf))
  echo "bank code $code bits $&bit3 $&bit2 $&bit1 $&bit0: $&cap_ff fF $&g_us uS"
end
.endc
.end
