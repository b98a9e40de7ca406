npn13G2 fT, gm, Vbe and beta against Ic
* ============================================================================
* npn13g2_sweep.sp   npn13G2 small-signal table at Vce 0.8 V
* ============================================================================
.include ../corners/tt.spice

.param nx=1

vcol   col  0  0.8
vbase  base 0  0.85  ac 1
xq1    col  base 0 0  npn13G2 Nx={nx}   ; device under test

.control
set num_threads=1
set temps    = ( 27 -20 110 )
set nxlist   = ( 1 2 4 8 )
set density  = ( 0.1 0.25 0.5 1.0 1.5 2.0 2.5 )

foreach t $temps
  echo
  echo "temp = $t C, Vce = 0.8 V"
  echo "   Nx     Ic/mA    Vbe/mV    gm/mS      beta    fT/GHz"
  foreach n $nxlist
    alterparam nx=$n
    reset
    option temp=$t
    set vb = 0.80
    foreach d $density
      let target = $d * $n * 1e-3

* Newton steps on Vbe, fixed count
      repeat 14
        alter vbase dc = $vb
        op
        let ic   = -i(vcol)
        let step = 0.030 * ln(target / ic)
        let big  = abs(step) ge 0.05
        let step = step * (1 - big) + 0.05 * big * ((step gt 0) - (step lt 0))
        let vnew = $vb + step
        set vb = "$&vnew"
      end

* gm by central difference
      let vlo = $vb - 0.2e-3
      let vhi = $vb + 0.2e-3
      set vbelo = "$&vlo"
      set vbehi = "$&vhi"
      alter vbase dc = $vbelo
      op
      set iclo = "$&i(vcol)"
      alter vbase dc = $vbehi
      op
      set ichi = "$&i(vcol)"
      alter vbase dc = $vb
      op
      let ic   = -i(vcol)
      let ib   = -i(vbase)
      let gm   = ($iclo - $ichi) / 0.4e-3
      let beta = ic / ib
      set icv   = "$&ic"
      set gmv   = "$&gm"
      set betav = "$&beta"

* fT from |h21| at 20 GHz, output shorted
      ac lin 1 20e9 20e9
      let h21 = mag(i(vcol) / i(vbase))
      let ft  = h21 * 20e9

      let c1 = floor($icv * 1e5 + 0.5) / 100
      let c2 = floor($vb * 1e4 + 0.5) / 10
      let c3 = floor($gmv * 1e4 + 0.5) / 10
      let c4 = floor($betav + 0.5)
      let c5 = floor(ft / 1e9 + 0.5)
      echo "   $n      $&c1     $&c2     $&c3     $&c4     $&c5"
      destroy all
    end
  end
end
.endc
.end
