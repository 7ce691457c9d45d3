athlix_cmp input offset
* The offset is the differential input (inp - inn) at which the first decision after enable turns
* from q = 0 to q = 1, found by bisection over repeated transients on the same mismatch draw.
.param tclk=976.5625n

* supply
vdd vdd 0 {vdd}

* clock and enable through two inverters each
* Long second stages, for edges of about 1 ns at the clk pin
.subckt drv a y vdd vss
xn1 ab a vss vss sg13_hv_nmos w=0.3u l=0.45u
xp1 ab a vdd vdd sg13_hv_pmos w=0.6u l=0.4u
xn2 y ab vss vss sg13_hv_nmos w=0.3u l=3u
xp2 y ab vdd vdd sg13_hv_pmos w=1u l=2.5u
.ends
vclk clks 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
ven ens 0 pwl(0 0 0.2u 0 0.201u {vdd})
xdclk clks clk vdd 0 drv
xden ens en vdd 0 drv

xcmp inp inn clk en q qb vdd 0 athlix_cmp
cq q 0 15f
cqb qb 0 15f

* second integrator's outputs: 38 MOhm differential (gain2/gm2), C2 of 15 pF across in two
* anti-parallel halves, and 0.5 pF common-mode capacitance and 10 fF of wire to ground each
* Keep the load below the comparator. Its capacitors draw their mismatch in deck order, and placed
* above it they would change every sample of the comparator's own draw.
vinp srcp 0 1.65
vinn srcn 0 1.65
rsp srcp inp 19meg
rsn srcn inn 19meg
xc2a inp inn cap_cmim w=70.7u l=70.7u
xc2b inn inp cap_cmim w=70.7u l=70.7u
xccp inp 0 cap_cmim w=18u l=18u
xccn inn 0 cap_cmim w=18u l=18u
cwp inp 0 10f
cwn inn 0 10f

.control
option method=gear reltol=1e-4
save vdd q qb xcmp.sp xcmp.sn

* Time the first gated clock pulse. en rises in a low clk half, the master takes it in the next
* high half and the slave passes it on at the falling edge, so ck first rises at 1.5 tclk.
let tclk = 976.5625e-9
let tedge = 1.5*tclk
let tread = 1.95*tclk

* Decide at both ends of the range first, then bisect.
let lo = -64e-3
let hi = 64e-3
let bad = 0
let step = 0
repeat 12
  if step = 0
    let vid = lo
  else
    if step = 1
      let vid = hi
    else
      let vid = (lo + hi)/2
    end
  end
  let vp = 1.65 + vid/2
  let vn = 1.65 - vid/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 0.1n $&tread 0 4n

  * Read the decision from the StrongARM's buffered outputs and from q.
  let vh = v(vdd)[0]/2
  meas tran spmax max v(xcmp.sp) from=$&tedge to=$&tread
  meas tran snmax max v(xcmp.sn) from=$&tedge to=$&tread
  meas tran qend find v(q) at=$&tread
  meas tran qbend find v(qb) at=$&tread
  let up = 0
  if spmax > vh & snmax < vh & qend > vh & qbend < vh
    let up = 1
  else
    if snmax < vh | spmax > vh | qend > vh | qbend < vh
      echo "no clean decision at $&vid V: sp $&spmax, sn $&snmax, q $&qend, qb $&qbend"
      let bad = bad + 1
    end
  end
  echo "step $&step: input $&vid V, q $&up"

  * The ends of the range must give opposite decisions.
  if step = 0 & up = 1
    let bad = bad + 1
  end
  if step = 1 & up = 0
    let bad = bad + 1
  end
  if step > 1
    if up = 1
      let hi = vid
    else
      let lo = vid
    end
  end
  let step = step + 1
  destroy all
end

if bad > 0
  echo "offset outside +-64 mV or a decision failed"
  quit 1
end
let offset_mv = (lo + hi)/2*1e3
let resolution_mv = (hi - lo)*1e3
print offset_mv resolution_mv
.endc
.end
