* Bank differential capacitance at 5 GHz over band code and vtune
.option method=trap

* supply the bank
vsup vdd 0 {vdd}

* drive the band inputs through 1 kohm
vb0 bs0 0 0
vb1 bs1 0 0
vb2 bs2 0 0
vb3 bs3 0 0
rb0 bs0 band0 1k
rb1 bs1 band1 1k
rb2 bs2 band2 1k
rb3 bs3 band3 1k

* hold vtune through a loop filter stand-in
vvt vtsrc 0 0.9
rvt vtsrc vtune 1k
xcvt vtune 0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 85 fF, the filter's ripple capacitor

* hold vtrack at mid-span through 10 kohm
* The bench has no bias block, so mid-span is a fixed 0.86 V, where vt_hold_ref sits at tt.
vtrk trksrc 0 0.86
rtrk trksrc vtrack 10k
ctrk vtrack 0 100p $ the DAC's output capacitor, 1 us

* bias the secondary at the centre tap
* The 1 mH feeds add under 0.01 fF of negative capacitance at 5 GHz, which is left in.
vcm cm 0 1.0
lcm1 cm s1 1m
lcm2 cm s2 1m

* drive the port differentially from 50 ohm
vdrive drv s2 dc 0 ac 1
rdrive drv s1 50

* bank under test
xdut s1 s2 band0 band1 band2 band3 vtune vtrack vdd 0 bank

.control
set num_threads=1

* read the supply for the band inputs
op
let vsupply = v(vdd)
set vhigh = "$&vsupply"
echo "bank bench: supply $vhigh V"
echo "# code vtune_v cdiff_f gpar_s" > bank_cdiff.txt

* sweep every code and vtune at 5 GHz
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $vhigh * ($code - 2 * floor($code / 2))
  let bit1 = $vhigh * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $vhigh * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = $vhigh * floor($code / 8)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  echo "bank bench: code $code"
  foreach vt 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
    alter vvt dc = $vt
    ac lin 1 5g 5g
    let ydiff = -i(vdrive) / (v(s1) - v(s2))
    let cdiff = imag(ydiff) / (2 * pi * 5g)
    let gpar = real(ydiff)
    echo "$code $vt $&cdiff $&gpar" >> bank_cdiff.txt
    destroy all
  end
end
echo "bank bench: table written"
.endc
.end
