# Layout notes

Every leaf is drawn by its own script in layout/ from the primitives in layout/primitives.py, and hq_divider is drawn as a parent of the coupler and the two latches. The capacitance-only extraction that CI signs off on sees no series resistance, so the fingers and straps on the tank and clock paths are sized by hand against the resistance budget below, and the result is checked with Magic's resistance extraction in `make rc`.

## Resistance by hand and as extracted

Magic puts a finger's gate node at the middle of the finger, so it reads R/2 of the finger's poly for a gate contacted at one end and R/4 for both ends, plus 152 ohm for each poly contact cut (the distributed values are R/3 and R/12). Poly is 48.2 ohm/sq. The hand figures below use Magic's reading. The extracted figures are the effective resistance from the port to the device's gate terminals, all tied, by a nodal solve of the resistance extraction (`python3 -m hunter_quad.paths`, on `signoff extract` of a copy of signoff/hunter_quad.toml with `parasitics = "rc"` on every tank and clock leaf, commit d0346eb, whose layouts are those of commit 2c06335).

| Path | Drawn | By hand | Extracted | Budget |
|---|---|---|---|---|
| pair gate, one device | 160 fingers of 3 um at 0.15 um, contacted at both ends with three contact rows | 964 ohm of poly a finger, 241 + 76 = 317 ohm a finger, 1.98 ohm a device | 275 ohm a finger, 1.92 ohm a device | 2 ohm |
| varactor gate, one side | 380 fingers of 2 um at 0.15 um, contacted at both ends | 643 ohm a finger, 161 + 76 = 237 ohm a finger, 0.62 ohm a side | 199 to 206 ohm a finger, 0.68 ohm a side | 1 ohm with the source-drain straps |
| varactor source and drain straps | met2 risers to vctrl rails between the two rows | | 0.580 ohm between the two halves' channels, most of it the p+ diffusion contacts, so 0.68 + 0.29 = 0.97 ohm a side with the gate | 1 ohm a side with the gate |
| latch clock finger | 3.75 um at 0.15 um, one end | 602 + 152 = 754 ohm on 6.6 fF, 32 GHz | 711 to 751 ohm, 32 GHz at worst | pole above 29 GHz |
| latch data finger | 2.75 um at 0.15 um, one end | 442 + 152 = 594 ohm on 4.9 fF, 55 GHz | 561 to 603 ohm, 54 GHz at worst | pole above 29 GHz |
| buffer input finger | 3 um at 0.3 um, one end | 241 + 152 = 393 ohm on 9.1 fF, 45 GHz | 323 to 354 ohm, 49 GHz at worst | pole above 29 GHz |
| capacitor bank trunk, port to the farthest unit | met3 to met5 at each side's outer edge, met5 sheet over the MIMs, fed at the middle | | 0.124 ohm (bit 0), 0.085, 0.072, 0.108 ohm (bit 3), 0.297 ohm to the trim units | 0.1 ohm, missed at bit 0 and the trim |
| range-bank trunk | the same | | 0.027 ohm | 0.1 ohm |
| bank switch straps, MIM to channel, per side | via2 and via3 in one column a strip under met3 and met4 sheets | bit 3: 0.68 ohm at nominal, 1.14 ohm at Magic's high-end contact and via values | 0.28 (bit 0) to 0.38 (bit 3) of the bit's on-resistance, 0.47 in the range bank | 0.1 of the on-resistance, missed |
| tank bus, per side | not drawn: the assembly (hq_tank) is not drawn yet | | | 0.02 ohm |
| reference diode to the tail's mean source | not built: the reference diode still sits in hq_bias | | | 1 mV |

Magic merges a continuous row of poly contacts into one contact and joins a long via array at one point, so each finger has its own contact column and the via arrays along the gate bars are laid as short islands. The varactor's strap path is set by its p+ diffusion contacts, which do not shrink with finger width, and that is why its fingers are 2 um where 2.5 um would read over 1 ohm. The pair's drains read 1.32 ohm from tank_p with all tied, and the path from one device's sources to the other's 2.04 ohm.

The bank straps are set by the diffusion contacts. At Magic's values the licon to n+ diffusion alone costs about 0.19 of the on-resistance per side for any finger width, and the bank's Q with resistance extracted is therefore about 44 at best with today's switch widths. Meeting the strap row needs about 1.5 times (capacitor bank) and 1.6 times (range bank) the switch width, which adds off residue to the tank and narrows the tuning span. That is a design change that is not made yet, and both rows stay on the pending list.

## Dummies

The bank switch rows end in a floating poly line beyond each end of the diffusion instead of a dummy transistor shorted on drain, gate and source. The extraction then counts each switch node's junction once. The range bank's switch node went from 238.4 um2 and 1683.7 um of area and perimeter to 114.8 um2 and 811.1 um, which equals the drawn strips and the schematic's ad plus as (signoff extract of hq_rangebank before and after). The pair, the tail and the varactor keep their shorted dummies, because there the dummy's node is also its body (cs, vdd) or is vctrl, which is not on the tank.

## Merged netlists

The short fingers take the whole circuit from 794 to 1794 extracted devices, each finger its own device, and the tank benches ran about 3.5 times as long (top at tt in range 1: 766 s of CPU against 223 s, one stress case 191 s against 48 s). The four tank cells therefore sign off on their own capacitance-only extractions with every set of identical parallel fingers written as one device of m fingers (`make extracted`, hunter_quad/merge.py). Fingers count as identical when they share all four nets, w, l and the junction areas and perimeters that Magic gave them, so nothing is averaged, and the merged netlist simulates as Magic's does: the stress case at tt, range 1, code 15, vctrl 0.3 V printed the same seven figures to five digits in 38 s against 194 s (signoff sim on both netlists, commit 75711b5 with the merge script of commit eb9ff26). m copies share one mismatch draw, and no bench that holds the tank cells runs mismatch. The divider, the buffers and the bias block keep Magic's own netlist, since the iq bench runs them with mismatch. Each leaf's own configuration also keeps Magic's netlist.

## Tank capacitance after the redraw

The short fingers added wiring capacitance to the tank. Each tank node carries 302 fF of extracted wiring in hq_vco_core against 144 fF before, and 284 fF in hq_varactor against 50 fF, most of it the varactor's gate sheets over its n-well at vdd (signoff extract of each leaf, commits 55a7df0 and 2c06335). The bands moved down by about 4 to 6% (stress bench at tt, code 8, vctrl 0.9 V: 1998.8 MHz in range 0 and 2334.6 MHz in range 1, against 2087.3 and 2477.8 MHz), and the tuning bench's best codes at tt are 3 (range 0) and 4 (range 1) against 8 and 8 before, with 47.1 and 84.2 MHz of margin (signoff sim of the tuning bench at tt, commit 75711b5). The fixed trim MIM is too small to give that back, so the bands are not re-centred yet.
