* dice_core_pairs: one- and two-node charge strikes on a plain 8-transistor DICE storage core, SG13G2 tt, 25 C, 1.2 V
* Run with PDK=ihp-sg13g2 from a folder holding the kit's .spiceinit plus "set num_threads=1":
*   ngspice -b /path/to/seu/benches/dice_core_pairs.sp
.lib cornerMOSlv.lib mos_tt
.include strike.inc
.temp 25
.option method=gear

* st: stored state, 0 = n1..n4 0101, 1 = 1010. hit: one digit per node n1 n2 n3 n4, 1 = struck
* (1100 = n1+n2, 1000 = n1 alone). qfc: charge per struck node in fC. td: strike time.
.param vdd=1.2 st=0 hit=0 qfc=0 td=100p
.param h1={st} h2={1-st} h3={st} h4={1-st}
.param a1={floor(hit/1000)} a2={floor(hit/100)-10*floor(hit/1000)}
.param a3={floor(hit/10)-10*floor(hit/100)} a4={hit-10*floor(hit/10)}
.param i0={qfc*1e-15/strike_time}

* A generic DICE core, run before ep_dice_lat_1 was drawn: no write devices and no added node
* capacitance. Node i is pulled up by a PMOS gated by n(i-1) and down by an NMOS gated by
* n(i+1), indices mod 4. The widths are those of a compact latch core of the kit.
.subckt dice n1 n2 n3 n4 vdd vss
xp1 n1 n4 vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=1
xn1 n1 n2 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xp2 n2 n1 vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=1
xn2 n2 n3 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xp3 n3 n2 vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=1
xn3 n3 n4 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xp4 n4 n3 vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=1
xn4 n4 n1 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends dice

vdd vdd 0 {vdd}
xcore n1 n2 n3 n4 vdd 0 dice
.ic v(n1)={h1*vdd} v(n2)={h2*vdd} v(n3)={h3*vdd} v(n4)={h4*vdd}

* Each strike pulls a node away from what it holds: out of a node holding 1 into VSS (isKdn),
* into a node holding 0 from VDD (isKup). An I source drives its current from its first node
* to its second.
is1dn n1 0 EXP(0 {a1*h1*i0} {td} {strike_rise} {td+strike_delay} {strike_fall})
is1up vdd n1 EXP(0 {a1*(1-h1)*i0} {td} {strike_rise} {td+strike_delay} {strike_fall})
is2dn n2 0 EXP(0 {a2*h2*i0} {td} {strike_rise} {td+strike_delay} {strike_fall})
is2up vdd n2 EXP(0 {a2*(1-h2)*i0} {td} {strike_rise} {td+strike_delay} {strike_fall})
is3dn n3 0 EXP(0 {a3*h3*i0} {td} {strike_rise} {td+strike_delay} {strike_fall})
is3up vdd n3 EXP(0 {a3*(1-h3)*i0} {td} {strike_rise} {td+strike_delay} {strike_fall})
is4dn n4 0 EXP(0 {a4*h4*i0} {td} {strike_rise} {td+strike_delay} {strike_fall})
is4up vdd n4 EXP(0 {a4*(1-h4)*i0} {td} {strike_rise} {td+strike_delay} {strike_fall})
.save v(n1) v(n2) v(n3) v(n4) v(vdd) @is1dn[current] @is1up[current] @is2dn[current] @is2up[current]
+ @is3dn[current] @is3up[current] @is4dn[current] @is4up[current]

.control
* Each run: tran to td + 3 ns with a 1 ps maximum step over the whole run (strike window included);
* the final state is read at the end, a node counting as 0 or 1 within 10% of VDD of its rail, else x.
* qint/q: the integral of all eight strike sources over the run over the charge per struck node; it
* must come out as the number of struck nodes (1 or 2) within 1% (the worst deviation is printed).
* Charges: the ladder, then up to 12 bisection steps (-1) run only for n1+n2 in 0101, from the last
* ladder charge that held to the first that did not, down to 0.5 fC.
set ladder = ( 1 2 5 10 20 50 100 200 500 1000 )
set bisect = ( -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 )
set qdevmax = 0
echo "row state hit q_fC final verdict qint/q   (bis: a bisection run)"
foreach st 0 1
  set held = "0101"
  if $st = 1
    set held = "1010"
  end
* hit 0000 is the hold check: no strike
  foreach h 0000 1100 0110 0011 1001 1010 0101 1000 0100 0010 0001
    set first = 0
    set firstcode = -
    set lo = 0
    set hi = 0
    foreach q $ladder $bisect
      if $h = 0
        set q = 0
      end
      set tag = row
      if $q lt 0
        set tag = bis
        if $st = 1 | $h ne 1100 | $hi = 0
          break
        end
        let width = $hi - $lo
        if width le 0.5
          break
        end
        let mid = ($lo + $hi) / 2
        set q = "$&mid"
      end
      alterparam st = $st
      alterparam hit = $h
      alterparam qfc = $q
      reset
      tran 1p 3.1n 0 1p
      set code = ""
      let nx = 0
      foreach n n1 n2 n3 n4
        let f = v($n)[length(time)-1] / v(vdd)[0]
        let bit = f gt 0.5
        if (f gt 0.1) & (f lt 0.9)
          set code = "{$code}x"
          let nx = nx + 1
        else
          set code = "$code$&bit"
        end
      end
      let qa = integ(@is1dn[current] + @is1up[current] + @is2dn[current] + @is2up[current])
      let qb = integ(@is3dn[current] + @is3up[current] + @is4dn[current] + @is4up[current])
      let ratio = 0
      if $q gt 0
        let ratio = (qa[length(qa)-1] + qb[length(qb)-1]) / ($q * 1e-15)
        let dev = abs(ratio / floor(ratio + 0.5) - 1)
        if dev gt $qdevmax
          set qdevmax = "$&dev"
        end
      end
      set bad = 1
      set verdict = unsettled
      if nx = 0
        if $code = $held
          set bad = 0
          set verdict = held
        else
          set verdict = upset
        end
      end
      echo "$tag $held $h $q $code $verdict $&ratio"
      destroy all
      if $h = 0
        break
      end
      if $bad = 1
        if $first = 0
          set first = $q
          set firstcode = "$code"
        end
        if $hi = 0 | $hi gt $q
          set hi = $q
        end
      else
        if $hi = 0 | $q lt $hi
          set lo = $q
        end
      end
    end
    if $h = 1100
      if $st = 0
        echo "bisect state 0101 hit 1100: held at $lo fC, not held at $hi fC"
      end
    end
    if $first ne 0
      echo "summary state $held hit $h least_upsetting_fC $first final $firstcode"
    else
      if $h ne 0
        echo "summary state $held hit $h least_upsetting_fC none_up_to_1000"
      end
    end
  end
end
set pass = fail
if $qdevmax lt 0.01
  set pass = pass
end
echo "check strike charge: worst |qint/(n x I0 x strike_time) - 1| over all struck runs $qdevmax, limit 0.01: $pass"
quit
.endc
.end
