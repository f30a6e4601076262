low range with the range switch working and dead, common-source core at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 1.8
vrng rng 0 1.8

* photodiode
cpd in 0 200f
iph 0 in dc 0 ac 1 sin(0 0 100meg)

* core
xmn out in 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15
xmp out gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5
cload out 0 50f

* load bias, gate filtered to vdd
xmr bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
rref bias 0 1k
rfilter bias gate 50k
cfilter gate vdd 2p

* feedback, switch at the end facing the input
rf in out 1k
xsw in rng branch 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15
rbranch branch out 285

.control
set num_threads=1
option noinit

* With the photodiode open at 10 MHz, zt is (gm r - 1) ro/(1 + gm ro).
op
let ron = 1/@m.xsw.msky130_fd_pr__nfet_01v8[gds]
let gm = @m.xmn.msky130_fd_pr__nfet_01v8[gm]
let ro = 1/(@m.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xmp.msky130_fd_pr__pfet_01v8[gds])
let rlow = 1/(1/1k + 1/(285 + ron))
let ideal = 20*log10(rlow)
let hand = 20*log10((gm*rlow - 1)*ro/(1 + gm*ro))
echo "switch_on_ohm = $&ron"
set ideal = "$&ideal"
set hand = "$&hand"
ac lin 1 10meg 10meg
let zt = db(v(out))
echo "zt_low_dbohm = $&zt"
echo "zt_low_ideal_dbohm = $ideal"
echo "zt_low_hand_dbohm = $hand"

* dead switch
alter vrng dc = 0
op
let gm = @m.xmn.msky130_fd_pr__nfet_01v8[gm]
let ro = 1/(@m.xmn.msky130_fd_pr__nfet_01v8[gds] + @m.xmp.msky130_fd_pr__pfet_01v8[gds])
let hand = 20*log10((gm*1k - 1)*ro/(1 + gm*ro))
set hand = "$&hand"
ac lin 1 10meg 10meg
let zt = db(v(out))
echo "zt_low_dead_dbohm = $&zt"
echo "zt_low_dead_ideal_dbohm = 60"
echo "zt_low_dead_hand_dbohm = $hand"

* dead range at the input that dr needs, 125 uA rms on an equal dc
alter @iph[sin] = [ 176.8u 176.8u 100meg ]
alter @iph[dc] = 176.8u
tran 10p 40n 20n
linearize v(out)
let n = length(time) - 2
let t = time[0,n]
let x = v(out)[0,n] - mean(v(out)[0,n])
let w = 2*pi*100meg
let k = 1
let harmonics = 0
repeat 9
  let a = mean(x*cos(k*w*t))
  let b = mean(x*sin(k*w*t))
  if k = 1
    let fundamental = a^2 + b^2
  else
    let harmonics = harmonics + a^2 + b^2
  end
  let k = k + 1
end
let swing = 4*sqrt(fundamental)
let thd = 100*sqrt(harmonics/fundamental)
echo "output_dead_vpp = $&swing"
echo "output_dead_ideal_vpp = 0.354"
echo "thd_dead_pct = $&thd"
.endc
.end
