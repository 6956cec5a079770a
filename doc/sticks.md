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

## Lines

| line | meaning |
|---|---|
| `cell NAME` | first line; NAME must match the file name |
| `width W` | cell width in um, a whole number of 0.46 um sites |
| `pins NET ...` | signal pins, drawn on li1 with li1.pin and a label |
| `nets NET ...` | internal nets |
| `P W COLUMNS`, `N W COLUMNS` | a device row: finger width in um, then one entry per column |
| `P tap`, `N tap` | a tap under the rail in place of devices (n-tap to VPWR, p-tap to VGND) |
| `poly NET POINT POINT ...` | a poly route through the points, straight across or up |
| `li1 NET POINT POINT ...` | an li1 route, the same way |
| `met1 NET POINT POINT ...` | a met1 route, 0.23 um wide, for inner nets only |
| `mcon NET POINT` | an mcon between li1 and met1 of one net |
| `pad NET POINT` | a poly contact, on the gap track (6) only |

In a device row, a contact column holds a net name and a gate column holds the gate's net in brackets, such as `[A]`. A `-` leaves the column empty, which ends a diffusion run. `P-` and `N+` are points for poly only: the middle of a bar 0.15 um clear of the p or n diffusion, which joins gates that stop there. VPWR and VGND are always known. Anything after `#` is a comment.

Both rows are required. A gate column with the same net in both rows gets one poly strip through the gap. Otherwise each gate stops 0.13 um past its diffusion and is carried on by `poly` lines.

## What the generator draws

- Diffusion for each run of columns, with 0.135 um left to the cell's sides, so that neighbours stay 0.27 um apart.
- On each contact column, as many licons as fit along the finger at a 0.34 um pitch, and an li1 strap over them. A strap of VPWR or VGND runs on to its rail, across the cell if the contact is in the other row, as a Schmitt trigger's feedback drain is. Fingers must be at least 0.63 um wide, so every column holds two cuts. A `~` in a contact column leaves the diffusion there uncontacted, for devices in series.
- On each pad, one licon, a poly pad and an li1 pad. A pad next to a gate of its own net grows onto it. Every cell with pads gets an npc band across the gap track.
- The rails (met1 0.96 um wide, li1 beneath, mcon pairs at every site), the nwell over the upper half and 0.19 um past the cell's sides and top, nsdm below y = 2.41 and psdm above, areaid.standardc and the prBoundary.
- A label on every li1 piece of each pin, VPWR and VGND on the met1 rails, VPB on the nwell and VNB on the pwell under the n diffusion.

The generator stops on the first fault and writes nothing. Each message names the file and line, for example:

```
error: fo16/sticks/fo16_inv_4.stick:7: unknown net 'Q' in column 2
```

It also refuses a gate on a contact column, a gate on a rail, a missing device row, a width that is not whole sites, a finger outside 0.63 um to the room in its row, columns that run past the cell, a pad off the gap track, a pad beside another net's gate, an mcon without li1 and met1 of its net around it, and poly, li1 or met1 of two nets that touch.

Signal pins are li1 alone. A pin that reached met1 would become a met1 pin in the LEF, because Magic writes the top layer of each port, so met1 carries inner nets only (fo16_buf_8's mid, fo16_ebufn_8's pg, ng and TE).

Two runs give byte-equal GDS, because shapes are merged in a fixed order and the file's time stamp is fixed.
