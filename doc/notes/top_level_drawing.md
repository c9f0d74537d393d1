# Drawing the top level

`layout/wurtrim.tcl` places the bias block and the core side by side above a 3 um channel along the
bottom edge, with their tops level so that their vdd rails meet, and stands the divider upright in a
column between them, next to the core's out pin. The bias block is 14.3 um lower than the core: a
metal1 rail under it at the vss band's height and a riser up its left edge take its vss rail down.
The divider is drawn as a row (`layout/wurtrim_divider.tcl`) and placed turned a quarter clockwise,
so that Cf and the fb pin come to the bottom of the column. The whole IP is 245.3 um x 72.9 um
(17882 um^2), of which the blocks take 15381 um^2 (bias 3992, core 10136, divider 1253).

Every coordinate comes from the outlines and pin dicts that the block procs return, so a redrawn
bias block or core drops in as long as its pins stay on the edges that the wiring expects. The
script checks this before it draws and stops with a message naming the pin otherwise.

| Net | Route |
|---|---|
| vbp | metal2 from the bias block's right edge, jogging up the column left of the divider to the core's left edge |
| vbt | metal3 down the column's first lane, then metal1 along the bottom of the channel to the DAC |
| out | metal3 from the core's left edge and the divider's right side, down the right of the divider to the vout pin |
| fb | metal2 from the divider's bottom straight into the channel, along it above vbt, and up in metal3 to inn |
| vin | metal3 straight down from inp |
| trim5 to trim0 | metal2 straight down from the DAC |

fb is about 55 um long in the channel. It crosses out once, at the foot of the column, which only
adds to Cf, and it crosses the vss strap twice for 2 um (leaving the divider and climbing to inn).

DRC is clean in both decks, LVS matches, the LEF is true of the layout, and settle_whole is at most
61.3 ns (ss_cold) against 80 ns on the whole extraction (`signoff run signoff/wurtrim_top.toml` at
commit 81ec056).

## Supply straps

The chip's power grid lands on two met4 straps, 2 um wide, across the whole cell. They are the IP's
only supply pins, and the datasheet should name them.

| Pin | Layer | Rectangle (um) | Over |
|---|---|---|---|
| vdd | met4 | 0, 70.9 to 245.3, 72.9 | the blocks' top rails |
| vss | met4 | 0, 3.0 to 245.3, 5.0 | the core's bottom rail and the rail under the bias block |

Neither strap crosses a MIM or runs beside fb or inn. Cc's top plate ends 6.6 um below the vdd
strap and Cf's starts 3.1 um above the vss strap, and the nearest other met4 on a high-impedance net
is the foot of nz's riser in the core, 4.7 um above the vss strap.

The rails of the two blocks are joined across the column in metal1, and one via stack per supply
ties the strap to that join. Each stack is sized for the whole IP's current (about 0.9 mA at
ff_hot), with the kit's 90 C limits derated by 0.55 for 105 C.

| Via | Current (mA) | Cuts | Limit per cut at 105 C (mA) | Stack carries (mA) |
|---|---|---|---|---|
| via1 | 0.9 | 25 | 0.160 | 4.0 |
| via2 | 0.9 | 16 | 0.264 | 4.2 |
| via3 | 0.9 | 16 | 0.264 | 4.2 |

No mcon or via4 is on the supply path: the rails are metal1, and the IP has no metal5. The straps
carry 7.5 mA and the 2 um metal1 joins 3.1 mA at the derated limits.

## LEF abstract

The abstract obstructs met1 to met5 over the whole outline, leaving only the pins, so that no chip
wire runs over Cc, Cf, fb, nz or the bias nets and couples its edges into them. The signal pins are
the 0.5 um stubs at the bottom edge, not the whole wires behind them.

## Traps

### Notches where two straps meet

Magic and the kit's KLayout deck both reported metal3 narrower than 0.3 um (met3.1) where two straps
met at a bend. Each strap ended at the other's centre line, so the outer corner of the bend was
missing a square of half the strap's width. The straps now run half their width past each end
(`top::hstrap` and `top::vstrap`), and they start and end on the pins' centres, so that the overhang
stays on the pin's own metal and never reaches a neighbour inside a block.

### Metal3 islands under via stacks

The kit's via generators leave only a small metal3 landing between a via2 and a via3, under the
0.24 um^2 minimum area (met3.6). The stack onto Cf's top plate in the divider has a 0.7 um square of
metal3 added, and the supply stacks are 1.6 um squares.

### Magic's port command shadowed

A Tcl proc named `top::port` made every later `port class` and `port use` fail with an empty
message, because Magic's own `port` command resolves its name again in the caller's namespace. The
proc is `top::terminal`.

### Obstruction types

Magic's `lef write -hide` obstructs only the extent of each layer's own shapes, so the script paints
the obstruction types (`obsm1` to `obsm5`) over the outline and paints the pins back on top. The
kit's technology file locks these types, and painting them does nothing until `tech unlock`. An
obstruction also replaces the top cell's own wiring where it is painted, so it is painted after the
GDS is written, for the LEF alone.
