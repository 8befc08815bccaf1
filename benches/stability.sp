* NIPAF loop gain of every common-mode and bias loop
.include cells/nipaf_bq1.spice
.include cells/nipaf_bq2.spice
.include cells/nipaf_core.spice

* Each loop is broken at its pin pair by vb_* (Y minus X, X on the driving
* side) with ib_* injecting into X. Tian's two injections give the return
* ratio T = (Tv*Ti - 1)/(Tv + Ti + 2) with Tv = -v(X)/v(Y) and Ti = i_r/i_f.
.param sig_dc=0
vdd VDD VSS {vdd}
vss VSS 0 0
vpd PD VSS pwl(0 0 1 0)
edrvp DRVP VSS VCM VSS 1
edrvn DRVN VSS VCM VSS 1
vsigp SRCP DRVP {sig_dc/2}
vsign SRCN DRVN {-sig_dc/2}
rsrcp SRCP INP 10k
rsrcn SRCN INN 10k
xdut VDD VSS INP INN OUTP OUTN VCM PD
+    XBIAS YBIAS XA1 YA1 XB1 YB1 XA2 YA2 XB2 YB2 nipaf_core
cloadp OUTP VSS 2p
cloadn OUTN VSS 2p

* loop breaks
vb_bias YBIAS XBIAS dc 0 ac 0
vb_a1   YA1   XA1   dc 0 ac 0
vb_b1   YB1   XB1   dc 0 ac 0
vb_a2   YA2   XA2   dc 0 ac 0
vb_b2   YB2   XB2   dc 0 ac 0
ib_bias VSS XBIAS ac 0
ib_a1   VSS XA1   ac 0
ib_b1   VSS XB1   ac 0
ib_a2   VSS XA2   ac 0
ib_b2   VSS XB2   ac 0

.control
set num_threads=1

* operating points: no signal and both peaks of a 200 mVpp tone
foreach level 0 0.1 -0.1
  alterparam sig_dc = $level
  reset
  foreach loop bias a1 b1 a2 b2
    alter @vb_{$loop}[acmag] = 1
    alter @ib_{$loop}[acmag] = 0
    ac dec 20 100 100meg
    let vx = v(x{$loop})
    let vy = v(y{$loop})
    let tv = -vx/vy
    set voltage_plot = $curplot
    alter @vb_{$loop}[acmag] = 0
    alter @ib_{$loop}[acmag] = 1
    ac dec 20 100 100meg
    let i_f = -i(vb_{$loop})
    let i_r = 1 - i_f
    let ti = i_r/i_f
    let tv = {$voltage_plot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    alter @ib_{$loop}[acmag] = 0
    if $level eq 0
      set tag = {$loop}
    else
      if $level gt 0
        set tag = {$loop}_peak_p
      else
        set tag = {$loop}_peak_n
      end
    end
    wrdata loop_{$tag}.dat t
  end
end
.endc
.end
