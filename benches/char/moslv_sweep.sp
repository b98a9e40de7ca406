sg13_lv gm/ID, ID/W and fT against Vgs
* ============================================================================
* moslv_sweep.sp   sg13_lv nmos and pmos table at |Vds| 0.6 V
* ============================================================================
.include ../corners/tt.spice

.param length=0.13u

* nmos
vndrain  nd  0  0.6
vngate   ng  0  0.6  ac 1
xmn      nd  ng 0 0  sg13_lv_nmos w=4u l={length} ng=2   ; 4 um in two fingers

* pmos, source at ground
vpdrain  pd  0  -0.6
vpgate   pg  0  -0.6  ac 1
xmp      pd  pg 0 0  sg13_lv_pmos w=4u l={length} ng=2

.control
set num_threads=1
set lengths = ( 0.13u 0.25u 0.5u )
set vgslist = ( 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 )

foreach len $lengths
  alterparam length=$len
  reset
  echo
  echo "L = $len, W = 4 um, |Vds| = 0.6 V"
  echo "  |Vgs|/V   nID/W uA/um   ngm/ID 1/V   nfT/GHz   pID/W uA/um   pgm/ID 1/V   pfT/GHz"
  foreach v $vgslist
    alter vngate dc = $v
    alter vpgate dc = -$v

* gm and Cgg from the gate admittance at 100 MHz
    ac lin 1 100e6 100e6
    let ngm  = -real(i(vndrain))
    let ncgg = imag(i(vngate)) / (2 * pi * 100e6)
    let pgm  = -real(i(vpdrain))
    let pcgg = imag(i(vpgate)) / (2 * pi * 100e6)
    let nft  = ngm / (2 * pi * abs(ncgg))
    let pft  = pgm / (2 * pi * abs(pcgg))
    set nftv = "$&nft"
    set pftv = "$&pft"
    set ngmv = "$&ngm"
    set pgmv = "$&pgm"

    op
    let nid = -i(vndrain)
    let pid = i(vpdrain)
    let c1 = floor(nid / 4 * 1e7 + 0.5) / 10
    let c2 = floor($ngmv / nid * 10 + 0.5) / 10
    let c3 = floor($nftv / 1e8 + 0.5) / 10
    let c4 = floor(pid / 4 * 1e7 + 0.5) / 10
    let c5 = floor($pgmv / pid * 10 + 0.5) / 10
    let c6 = floor($pftv / 1e8 + 0.5) / 10
    echo "  $v       $&c1       $&c2       $&c3       $&c4       $&c5       $&c6"
    destroy all
  end
end
.endc
.end
