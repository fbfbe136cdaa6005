band_bank_cell: band bank node capacitance at each code
* ----------------------------------------------------------------------------
* band_bank_cell.sp  band bank node capacitance at each code
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- sources
* one node driven at f0
.param vcore_level = 0.9
.param node_level  = 0.45
.param f0          = 305meg

vvcore   vcore_src  0          {vcore_level}
rvcore   vcore_src  vcore      2
cvcore   vcore      0          20p

vband0   band0_src  0          0
vband1   band1_src  0          0
vband2   band2_src  0          0
rband0   band0_src  band0      500
rband1   band1_src  band1      500
rband2   band2_src  band2      500

va1      a1  0  dc {node_level} ac 0
va2      a2  0  dc {node_level} ac 0
va3      a3  0  dc {node_level} ac 0
vb1      b1  0  dc {node_level} ac 0
vb2      b2  0  dc {node_level} ac 0
vb3      b3  0  dc {node_level} ac 0

xdut     a1 a2 a3 b1 b2 b3 band0 band1 band2 vcore 0  band_bank

* ---------------------------------------------------------------- run
* worst A-B difference, all codes
.control
set worst = 0
foreach code 0 1 2 3 4 5 6 7
  let bit0 = 0.9 * ($code % 2)
  let bit1 = 0.9 * (floor($code / 2) % 2)
  let bit2 = 0.9 * floor($code / 4)
  alter vband0 dc = $&bit0
  alter vband1 dc = $&bit1
  alter vband2 dc = $&bit2
  foreach stage 1 2 3
    alter @va{$stage}[acmag] = 1
    ac lin 1 305meg 305meg
    let cap_a = -imag(i(va{$stage})) / (2 * pi * 305e6) * 1e15
    set cap_a_text = "$&cap_a"
    alter @va{$stage}[acmag] = 0
    alter @vb{$stage}[acmag] = 1
    ac lin 1 305meg 305meg
    let cap_b = -imag(i(vb{$stage})) / (2 * pi * 305e6) * 1e15
    alter @vb{$stage}[acmag] = 0
    echo "cap_a{$stage}_code{$code}_ff = $cap_a_text"
    echo "cap_b{$stage}_code{$code}_ff = $&cap_b"
    let difference = 100 * abs($cap_a_text - cap_b) / $cap_a_text
    if difference > $worst
      set worst = "$&difference"
    end
  end
end
echo "ab_mismatch_pct = $worst"
.endc

.end
