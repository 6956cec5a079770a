# Stick diagrams

Every fo16 cell is drawn from a small text file, `fo16/sticks/CELL.stick`. The generator (`python -m fo16.layout`) reads it together with the row description in `fo16/row.toml` and writes `build/fo16/gds/CELL.gds`. The stick file says which nets sit on which device columns and how the nets are joined. The generator works out the diffusion, poly, contacts, li1, pins, rails, wells, implants and markers.

Here is fo16_inv_4:

```
cell fo16_inv_4
width 1.38
pins A Y

#       0     1     2     3     4
P 2.00  VPWR  [A]   Y     [A]   VPWR
N 1.30  VGND  [A]   Y     [A]   VGND

poly A 0,6 4,6
pad A 0,6
pad A 4,6

li1 Y 2,N 2,P
```

## The grid

Columns run at half the gate pitch, 0.215 um apart, starting 0.26 um in from the left side of the cell. Even columns are diffusion contacts and odd columns are gates. Tracks are the 16 horizontal met1 tracks of the row, at y = 0.17 + 0.34 k. A point is written `COLUMN,TRACK`. In place of a track number, `P` and `N` stand for the edge of that device row nearest the middle of the cell: for poly the edge of the gate, for li1 the centre of the nearest contact.

The gate pitch is 0.43 um rather than the site's 0.46 um. With 0.46 um, two gates and their three contact columns need 1.44 um, and three sites give 1.38 um.

A `|` in a gate column of both rows is a tight diffusion break. The contacts on either side of it are drawn 0.52 um apart, so that their diffusions are exactly 0.27 um apart, and every later column moves right by 0.09 um. A break column can still hold a pad or a route, at the middle of the break. The looser break of three empty columns (`- - -`) leaves 0.61 um of field and is kept where a cell has room to spare.

## Lines

| line | meaning |
|---|---|
| `cell NAME` | first line; NAME must match the file name |
| `width W` | cell width in um, a whole number of 0.46 um sites |
| `pins NET ...` | signal pins, drawn on li1 with li1.pin and a label |
| `nets NET ...` | internal nets |
| `P W COLUMNS`, `N W COLUMNS` | a device row: finger width in um, then one entry per column |
| `P W1,W2,... COLUMNS` | the same, with a finger width for each diffusion run, left to right |
| `P tap`, `N tap` | a tap under the rail in place of devices (n-tap to VPWR, p-tap to VGND) |
| `P empty`, `N empty` | no devices in that row, as in a fill cell |
| `P diode NET W H`, `N diode NET W H` | a diode junction W by H um in place of devices, p+ in the nwell or n+ in the pwell, with NET a pin |
| `poly NET POINT POINT ...` | a poly route through the points, straight across or up |
| `li1 NET POINT POINT ...` | an li1 route, the same way |
| `met1 NET POINT POINT ...` | a met1 route, 0.23 um wide, for inner nets only; its ends stop 0.145 um past the last point, room for an mcon's met1 end enclosure |
| `poly W NET ...`, `li1 W NET ...`, `met1 W NET ...` | the same, W um wide; the ends still stop where those of the usual width stop |
| `mcon NET POINT` | mcons between li1 and met1 of one net, as many as fit where the two overlap at the point |
| `pad NET POINT` | a poly contact with its li1 along the track, on the gap track (6) or below |
| `pad NET POINT tall` | the same, with its li1 up the column, for a pad between two straps |
| `label NET POINT` | where the pin's label goes on that piece of li1, which is also where an rc extraction attaches its port |

In a device row, a contact column holds a net name and a gate column holds the gate's net in brackets, such as `[A]`. A `-` leaves the column empty, which ends a diffusion run. `P-` and `N+` are points for poly only: the middle of a bar 0.15 um clear of the p or n diffusion, which joins gates that stop there. VPWR and VGND are always known. Anything after `#` is a comment.

Both rows are required. A gate column with the same net in both rows gets one poly strip through the gap. Otherwise each gate stops 0.13 um past its diffusion and is carried on by `poly` lines.

Each diffusion run takes its own finger width, so that a pre-driver is sized apart from the stage it drives. fo16_ebufn_8 has three runs, each on its own width:

```
P 2.00,1.00,2.00  VPWR  [pg]  Z  [pg]  VPWR  |  VPWR  [TE]  pg  [A]  VPWR  |  ng  [A]  ~  [TE_B]  VPWR  [TE_B]  TE
N 1.10,0.75,0.65  VGND  [ng]  Z  [ng]  VGND  |  VGND  [TE]  ~   [A]  pg    |  VGND  [A]  ng  [TE_B]  VGND  [TE_B]  TE
```

The width of a finger can't change within a run. A step in the diffusion at a shared contact would leave the narrower gate's end cap 0.03 um from the wider diffusion, against poly.4's 0.075 um.

## What the generator draws

- Diffusion for each run of columns, with 0.135 um left to the cell's sides, so that neighbours stay 0.27 um apart.
- On each contact column, as many licons as fit along the finger at a 0.34 um pitch, and an li1 strap over them. A strap of VPWR or VGND runs on to its rail, across the cell if the contact is in the other row, as a Schmitt trigger's feedback drain is. Fingers must be at least 0.63 um wide, so every column holds two cuts. A `~` in a contact column leaves the diffusion there uncontacted, for devices in series.
- For a junction, diffusion W by H um centred across the cell against the row's outer edge (as fingers are), areaid.diode (81/23) over it, as many licons as fit at a 0.34 um pitch 0.06 um inside it, and an li1 plate 0.08 um around them. When both rows hold junctions of one net, one li1 plate runs over both and the gap between. The width must be a whole number of 10 nm, so that the junction stays on the grid when centred.
- On each pad, one licon, a poly pad and an li1 pad. A pad next to a gate of its own net grows onto it. Every cell with pads gets an npc band across the gap track, and a pad below it gets a strip of npc up to the band. A poly contact stays 0.11 um clear of psdm (licon.9), which keeps pads on track 6 or below, and 0.19 um clear of diffusion (licon.14), which keeps them out of the track just above a wide n finger.
- At each `mcon`, the largest array at the kit's 0.36 um pitch that fits inside both the li1 and the met1 of the net there, with met1 0.06 um past the mcons along the array's axis and 0.03 um across it.
- The rails (met1 0.96 um wide, li1 beneath, mcon pairs at every site), the nwell over the upper half and 0.19 um past the cell's sides and top, nsdm below y = 2.41 and psdm above, areaid.standardc and the prBoundary.
- A label on every li1 piece of each pin, VPWR and VGND on the met1 rails, VPB on the nwell and VNB on the pwell under the n diffusion. Magic makes pwell only around diffusion and taps, so a cell with neither gets a 0.17 um square of the pwell pin layer (122/16) in the middle of the n row's place, and VNB goes there.

The generator stops on the first fault and writes nothing. Each message names the file and line, for example:

```
error: fo16/sticks/fo16_inv_4.stick:7: unknown net 'Q' in column 2
```

It also refuses a gate on a contact column, a gate on a rail, a missing device row, a width that is not whole sites, a finger outside 0.63 um to the room in its row, more or fewer finger widths than runs, a break in one row only or on a contact column, columns that run past the cell, a pad above the gap track or too close to diffusion, a pad beside another net's gate, a junction off the grid, too large for its row or too small for a licon, a point on a row with no devices, a route narrower than its layer allows, an mcon where no mcon of its net fits, a label on a net that is no pin or away from the pin's li1, and poly, li1 or met1 of two nets that touch.

## Pins and inner met1

Signal pins are li1 alone. A pin that reached met1 would become a met1 pin in the LEF, because Magic writes the top layer of each port.

Every signal pin must give a router two landing points. A landing point is a crossing of a horizontal track (y = 0.17 + 0.34 k) and a vertical routing track (x = 0.23 + 0.46 j) where an mcon fits wholly on the pin's li1, the kit's L1M1_PR met1 pad (0.29 by 0.23 um, either way round) keeps 0.14 um from every met1 in the cell, and a 0.14 um met1 wire can run along the track to one side of the cell with the same clearance. The crossings line up with the cell in every placement on the site grid and in every flip, because the cell is a whole number of sites wide and the tracks are symmetric about the row's middle. The rule and its values are in `fo16/row.toml`, and `tests/test_access.py` measures every pin of every cell from its GDS.

Most contact columns miss the vertical tracks, because the gate pitch is 0.43 um and the track pitch 0.46 um, so a pin usually needs its li1 widened or carried along a track to reach one. fo16_tie_1's straps and fo16_buf_8's left output strap are 0.29 um wide, fo16_ebufn_8's output strap is 0.35 um, and fo16_schmitt_2's output is 0.71 um wide between the diffusions.

Inner nets go in li1 and poly where they can. A net that has to get past another net's li1 running from the n diffusion to the p diffusion can't do it in li1, and poly can't do it where gates cross the gap on the way. Such a net goes on met1, along one track, with as many mcons as fit at each end. Two cells need this:

| cell | net | met1 | what li1 and poly can't get past |
|---|---|---|---|
| fo16_buf_8 | mid | track 7, and up the first stage's drain straps | the output straps, between the first stage and the gate bar's contacts |
| fo16_ebufn_8 | ng | track 8 | the NAND's output and the output strap, between the NOR and the ng contact |
| fo16_ebufn_8 | TE | track 4 | the NOR's output and the NAND's, between the inverter and the NAND's TE gate |

Every pin keeps two or more landing points clear of this met1. A connection counts as full when it holds at least the largest single array of mcons that fits where its li1 and met1 overlap. mid's, drawn as three arrays, is held to that too.

Two runs give byte-equal GDS, because shapes are merged in a fixed order and the file's time stamp is fixed.
