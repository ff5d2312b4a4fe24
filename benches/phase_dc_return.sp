rovphase core DC return of its RF pins, every code

.include ../cells/coil_q15.spice

* The bits' RF grounds are tied straight to vss; their estimated paths, an ohm or
* two each, change nothing at DC.
xcore rfi rfo l1a l1b l2a l2b l3b l4a l4b hp2 lpa2 lpb2 hp3 lpa3 lpb3 hp4 lpa4 lpb4
+ 0 0 0 0 0 c0 c1 c2 c3 c4 pd vdd 0 rovphase_core
vdd vdd 0 {vdd}
.csparam supply={vdd}

* the inner line coils and the pairs' coils, so the RF pins form their DC groups as on the chip
xl1 l1a l1b coil_q15 l=250p
xl2 l2a l2b coil_q15 l=117p
xl3 l2b l3b coil_q15 l=174p
xl4 l4a l4b coil_q15 l=359p
xhp4 hp4 0 coil_q15 l=195p
xlp4 lpa4 lpb4 coil_q15 l=193p
xhp3 hp3 0 coil_q15 l=199p
xlp3 lpa3 lpb3 coil_q15 l=341p
xhp2 hp2 0 coil_q15 l=582p
xlp2 lpa2 lpb2 coil_q15 l=310p

vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vpd pd 0 0

* a 10 uA test current into one pin at a time keeps the switch junctions far from forward bias
irfi 0 rfi 0
irfo 0 rfo 0
il1a 0 l1a 0
il1b 0 l1b 0
il2a 0 l2a 0
il2b 0 l2b 0
il3b 0 l3b 0
il4a 0 l4a 0
il4b 0 l4b 0
ihp2 0 hp2 0
ilpa2 0 lpa2 0
ilpb2 0 lpb2 0
ihp3 0 hp3 0
ilpa3 0 lpa3 0
ilpb3 0 lpb3 0
ihp4 0 hp4 0
ilpa4 0 lpa4 0
ilpb4 0 lpb4 0

.control
let worst = 0
let code = 0
while code < 32
  let bits = code
  foreach bit 0 1 2 3 4
    let level = supply * (bits - 2 * floor(bits / 2))
    alter vc$bit dc = $&level
    let bits = floor(bits / 2)
  end
  foreach node rfi rfo l1a l1b l2a l2b l3b l4a l4b hp2 lpa2 lpb2 hp3 lpa3 lpb3 hp4 lpa4 lpb4
    alter i$node dc = 10u
    op
    let ohm = v($node) / 10u
    if ohm > worst + 1
      let worst = ohm
      echo largest so far: $node in code $&code, $&ohm ohm
    end
    alter i$node dc = 0
  end
  let code = code + 1
end
let dc_return_ohm = worst
print dc_return_ohm
.endc
.end
