twg_rdff_1 retention across SAVE, VDDV at 0 V and RESTORE, for a stored 1 and a stored 0

* each sleep lasts 100 ms, because a balloon latch moved onto VDDV keeps
* enough charge on its floating nodes to re-form its old state for a while:
* on the schematic at tt it still did after 300 us and lost a bit from 1 ms
* on, and the extracted netlist adds capacitance to those nodes
.param tedge=100p tramp=100n tsleep=100m tquiet=50u vsleep=0
.param c1=10u s1={c1+10u+tquiet} w1={s1+6u+tsleep}
.param c2={w1+20u} s2={c2+10u+tquiet} w2={s2+6u+tsleep}
.param tstop={w2+20u}
.csparam supply={vdd}
.csparam tsleep={tsleep}
.csparam tquiet={tquiet}
.csparam c1={c1}
.csparam s1={s1}
.csparam w1={w1}
.csparam c2={c2}
.csparam s2={s2}
.csparam w2={w2}
.csparam tstop={tstop}

* trapezoidal steps ring through the latches after a long step and flipped
* the slave or the balloon in trials, where gear did not
.options method=gear

* a 0 is saved first, so that each later SAVE overwrites the opposite value;
* for each value, c clocks it in, s saves it, VDDV then sits at vsleep for
* tsleep, and after w the complement is clocked in ahead of RESTORE
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vddv VDDV 0 pwl(0 {vdd}
+ {s1+4u} {vdd} {s1+4u+tramp} {vsleep} {s1+5u+tsleep} {vsleep} {s1+5u+tsleep+tramp} {vdd}
+ {s2+4u} {vdd} {s2+4u+tramp} {vsleep} {s2+5u+tsleep} {vsleep} {s2+5u+tsleep+tramp} {vdd})
Vd D 0 pwl(0 0
+ {c1} 0 {c1+tedge} {vdd} {s1+2u} {vdd} {s1+2u+tedge} 0
+ {w2+5u} 0 {w2+5u+tedge} {vdd})
Vclk CLK 0 pwl(0 0 1u 0 {1u+tedge} {vdd} 2u {vdd} {2u+tedge} 0
+ {c1+1u} 0 {c1+1u+tedge} {vdd} {c1+2u} {vdd} {c1+2u+tedge} 0
+ {w1+6u} 0 {w1+6u+tedge} {vdd} {w1+7u} {vdd} {w1+7u+tedge} 0
+ {c2+1u} 0 {c2+1u+tedge} {vdd} {c2+2u} {vdd} {c2+2u+tedge} 0
+ {w2+6u} 0 {w2+6u+tedge} {vdd} {w2+7u} {vdd} {w2+7u+tedge} 0)
Vsave SAVE 0 pwl(0 0 3u 0 {3u+tedge} {vdd} 4u {vdd} {4u+tedge} 0
+ {s1} 0 {s1+tedge} {vdd} {s1+1u} {vdd} {s1+1u+tedge} 0
+ {s2} 0 {s2+tedge} {vdd} {s2+1u} {vdd} {s2+1u+tedge} 0)
Vrestore RESTORE 0 pwl(0 0
+ {w1+10u} 0 {w1+10u+tedge} {vdd} {w1+11u} {vdd} {w1+11u+tedge} 0
+ {w2+10u} 0 {w2+10u+tedge} {vdd} {w2+11u} {vdd} {w2+11u+tedge} 0)

* breakpoints every 50 ps for 11 ns from each input edge and every 0.5 ns
* through each VDDV ramp hold the time step down there, because ngspice's
* error control let steps of up to 0.2 us through a latch, which then landed
* in its other state; elsewhere the step may grow to 20 us
.param comb=200p ncomb=55 rcomb=2n nrcomb={(tramp+10n)/rcomb} tmax=20u
.csparam tmax={tmax}
Vramp1 ramp1 0 pulse(0 1 {s1+4u-0.5n} {rcomb/4} {rcomb/4} {rcomb/4} {rcomb} {nrcomb})
Vramp2 ramp2 0 pulse(0 1 {s1+5u+tsleep-0.5n} {rcomb/4} {rcomb/4} {rcomb/4} {rcomb} {nrcomb})
Vramp3 ramp3 0 pulse(0 1 {s2+4u-0.5n} {rcomb/4} {rcomb/4} {rcomb/4} {rcomb} {nrcomb})
Vramp4 ramp4 0 pulse(0 1 {s2+5u+tsleep-0.5n} {rcomb/4} {rcomb/4} {rcomb/4} {rcomb} {nrcomb})
Vcomb1 comb1 0 pulse(0 1 {1u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb2 comb2 0 pulse(0 1 {2u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb3 comb3 0 pulse(0 1 {3u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb4 comb4 0 pulse(0 1 {4u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb5 comb5 0 pulse(0 1 {c1-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb6 comb6 0 pulse(0 1 {c1+1u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb7 comb7 0 pulse(0 1 {c1+2u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb8 comb8 0 pulse(0 1 {s1-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb9 comb9 0 pulse(0 1 {s1+1u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb10 comb10 0 pulse(0 1 {s1+2u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb11 comb11 0 pulse(0 1 {w1+5u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb12 comb12 0 pulse(0 1 {w1+6u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb13 comb13 0 pulse(0 1 {w1+7u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb14 comb14 0 pulse(0 1 {w1+10u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb15 comb15 0 pulse(0 1 {w1+11u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb16 comb16 0 pulse(0 1 {c2-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb17 comb17 0 pulse(0 1 {c2+1u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb18 comb18 0 pulse(0 1 {c2+2u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb19 comb19 0 pulse(0 1 {s2-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb20 comb20 0 pulse(0 1 {s2+1u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb21 comb21 0 pulse(0 1 {s2+2u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb22 comb22 0 pulse(0 1 {w2+5u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb23 comb23 0 pulse(0 1 {w2+6u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb24 comb24 0 pulse(0 1 {w2+7u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb25 comb25 0 pulse(0 1 {w2+10u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})
Vcomb26 comb26 0 pulse(0 1 {w2+11u-0.5n} {comb/4} {comb/4} {comb/4} {comb} {ncomb})

Xdut D CLK SAVE RESTORE Q VDDV VDD VSS twg_rdff_1

.control
set num_threads=1
tran 1n $&tstop 0 $&tmax

* power drawn from every source, in W
let power = -(v(VDD)*i(Vdd) + v(VDDV)*i(Vddv) + v(D)*i(Vd) + v(CLK)*i(Vclk) + v(SAVE)*i(Vsave) + v(RESTORE)*i(Vrestore))

* every time below is a whole microsecond, because $& keeps six digits
let high = 0.9 * supply
let low = 0.1 * supply
let failed = 0
let errors = 0

* stored 1
let q_stored = -1
let at = c1 + 5u + tquiet / 2
meas tran q_stored find v(Q) at=$&at
if q_stored < high
  echo "Error: rdff_retention: Q is $&q_stored V after a 1 is clocked in, not high"
  let failed = failed + 1
end
let from = c1 + 5u
let to = from + tquiet
meas tran active_one avg power from=$&from to=$&to
let vddv_max = supply
let from = s1 + 5u
let to = from + tsleep
meas tran vddv_max max v(VDDV) from=$&from to=$&to
if vddv_max >= 0.1
  echo "Error: rdff_retention: VDDV reaches $&vddv_max V in the sleep after a stored 1"
  let failed = failed + 1
end
let from = to - tsleep / 10
meas tran sleep_one avg power from=$&from to=$&to
let q_complement = supply
let at = w1 + 9u
meas tran q_complement find v(Q) at=$&at
if q_complement > low
  echo "Error: rdff_retention: Q is $&q_complement V after a 0 is clocked in before RESTORE, not low"
  let failed = failed + 1
end
let q_restored = -1
let at = w1 + 15u
meas tran q_restored find v(Q) at=$&at
if q_restored < high
  let errors = errors + 1
end

* stored 0
let q_stored = supply
let at = c2 + 5u + tquiet / 2
meas tran q_stored find v(Q) at=$&at
if q_stored > low
  echo "Error: rdff_retention: Q is $&q_stored V after a 0 is clocked in, not low"
  let failed = failed + 1
end
let from = c2 + 5u
let to = from + tquiet
meas tran active_zero avg power from=$&from to=$&to
let vddv_max = supply
let from = s2 + 5u
let to = from + tsleep
meas tran vddv_max max v(VDDV) from=$&from to=$&to
if vddv_max >= 0.1
  echo "Error: rdff_retention: VDDV reaches $&vddv_max V in the sleep after a stored 0"
  let failed = failed + 1
end
let from = to - tsleep / 10
meas tran sleep_zero avg power from=$&from to=$&to
let q_complement = -1
let at = w2 + 9u
meas tran q_complement find v(Q) at=$&at
if q_complement < high
  echo "Error: rdff_retention: Q is $&q_complement V after a 1 is clocked in before RESTORE, not high"
  let failed = failed + 1
end
let q_restored = supply
let at = w2 + 15u
meas tran q_restored find v(Q) at=$&at
if q_restored > low
  let errors = errors + 1
end

if failed > 0
  quit 1
end

* figures
let sleep_one_pw = sleep_one * 1e12
let sleep_zero_pw = sleep_zero * 1e12
let sleep_pw = sleep_one_pw
if sleep_zero_pw > sleep_pw
  let sleep_pw = sleep_zero_pw
end
let active_pw = active_one * 1e12
if active_zero * 1e12 > active_pw
  let active_pw = active_zero * 1e12
end
echo "errors = $&errors"
echo "sleep_pw = $&sleep_pw"
echo "sleep_one_pw = $&sleep_one_pw"
echo "sleep_zero_pw = $&sleep_zero_pw"
echo "active_pw = $&active_pw"
.endc
.end
