"""Magic Tcl of the clocked comparator: two clocked inverters side by side, routed above them.

`comparator_tcl(cell, first, second)` returns the text of a Magic script. Run from the project's
root after the inverters' scripts, it reads MAGDIR/FIRST.mag and MAGDIR/SECOND.mag, saves
MAGDIR/CELL.mag and writes GDSDIR/CELL.gds (the inverters' structures inside it).

What is drawn (figures in um):
1. Instance XQ of FIRST (quantization inverter, VIN -> Q) at x = 0 and instance XS of SECOND
   (sharpener, Q -> OUT) abutting it on the right; both bottoms at y = 0, so their VSS rails and
   n-wells meet. FIRST and SECOND may be one cell.
2. Six horizontal metal3 tracks above the taller inverter, 0.30 wide at a pitch of 0.60, from the
   bottom: VDD, EVALB, EVAL, VIN (each the full comparator width), Q (from XQ's OUT to XS's VIN),
   OUT (over XS's OUT).
3. From every pin (the centre of its label's pad in the inverter) a metal2 drop 0.30 wide runs
   straight up to its net's track: via1 on the pin, via2 on the track. The inverter places each
   pin at its own x (inverter.py, item 6), so no two drops of different nets meet, and metal2
   crosses each metal3 track of another net without a via.
4. Ports (port make, in this order): VIN EVAL EVALB Q OUT VDD VSS, labelled in the top cell:
   VSS on metal1 over XQ's VSS rail, the others on their metal3 tracks.
The script reads the pins' places from the inverters' labels when Magic runs it, so the text
depends only on the three cell names and the two folders. A missing inverter or label stops the
script before it saves anything: Magic exits 1 after a line on stderr that starts "torsiz layout:".
"""

from .inverter import _tcl_word, check_cell_name, header_lines, open_cell_lines, save_lines

GENERATOR = "torsiz.layout.comparator"

PINS = ("VIN", "EVAL", "EVALB", "OUT", "VDD", "VSS")
PORTS = ("VIN", "EVAL", "EVALB", "Q", "OUT", "VDD", "VSS")

# Metal2 drop 300 nm wide (M2.a 200), via1 and via2 painted 200 nm (cut 190, V1.a / V2.a), so that
# metal2 and metal3 reach 55 nm past a cut on its sides (M2.c, Mn.c 5) and 105 nm at a drop's end
# (M2.c1, Mn.c1 50). Tracks 300 nm wide at 600 nm pitch (Mn.b 210).
_TCL = r"""
proc torsiz_fail {text} {
    puts stderr "torsiz layout: $text"
    exit 1
}
proc torsiz_nm {v} { return [expr {int(round($v * 1000.0))}] }
proc torsiz_um {nm} { return [format "%.3fum" [expr {$nm / 1000.0}]] }
proc torsiz_box {x1 y1 x2 y2} {
    box [torsiz_um $x1] [torsiz_um $y1] [torsiz_um $x2] [torsiz_um $y2]
}
proc torsiz_paint {layer x1 y1 x2 y2} {
    torsiz_box $x1 $y1 $x2 $y2
    paint $layer
}
# The bounding box and every pin's label box of CELL, in nm, read from CELL.mag.
proc torsiz_pins {cell pins} {
    load $cell
    select top cell
    set info [dict create]
    set bb [lmap v [box values] {torsiz_nm $v}]
    if {[lindex $bb 2] - [lindex $bb 0] < 1000} { torsiz_fail "cell $cell is empty or missing (no $cell.mag on the path)" }
    dict set info bbox $bb
    foreach p $pins {
        box -1um -1um -1um -1um
        findlabel $p
        set b [lmap v [box values] {torsiz_nm $v}]
        if {$b eq {-1000 -1000 -1000 -1000}} { torsiz_fail "cell $cell has no label $p" }
        dict set info $p $b
    }
    return $info
}
proc torsiz_centre {info pin dx} {
    lassign [dict get $info $pin] x1 y1 x2 y2
    return [list [expr {$dx + ($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}
# A metal2 drop from pin (x, y) up to the track whose centre is yt: via1, metal2, via2.
proc torsiz_drop {x y yt} {
    torsiz_paint metal2 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$yt + 150}]
    torsiz_paint via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    torsiz_paint via2 [expr {$x - 100}] [expr {$yt - 100}] [expr {$x + 100}] [expr {$yt + 100}]
}
proc torsiz_track {x1 x2 yt} {
    torsiz_paint metal3 $x1 [expr {$yt - 150}] $x2 [expr {$yt + 150}]
}
proc torsiz_port {name layer x1 y1 x2 y2} {
    torsiz_box $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}
"""


def comparator_tcl(cell: str, first: str, second: str, magdir: str = "build/mag",
                   gdsdir: str = "build/gds") -> str:
    """Magic Tcl that places FIRST (VIN -> Q) and SECOND (Q -> OUT) as CELL and routes them."""
    for name in (cell, first, second):
        check_cell_name(name)
    if cell in (first, second):
        raise ValueError(f"comparator {cell} cannot instantiate itself")
    lines = header_lines(GENERATOR, cell, f"comparator: XQ = {first} (VIN -> Q), XS = {second} (Q -> OUT)")
    lines += ["drc off", "units microns", f"addpath {_tcl_word(magdir)}"]
    lines += _TCL.strip("\n").splitlines()
    pins = " ".join(PINS)
    lines += [
        "# pins of the inverters, read from their labels (nm)",
        f"set A [torsiz_pins {first} {{{pins}}}]",
        f"set B [torsiz_pins {second} {{{pins}}}]",
        "lassign [dict get $A bbox] ax1 ay1 ax2 ay2",
        "lassign [dict get $B bbox] bx1 by1 bx2 by2",
        "if {$ax1 != 0 || $ay1 != 0 || $bx1 != 0 || $by1 != 0} { torsiz_fail \"an inverter's lower-left corner is not 0 0\" }",
        "set wa $ax2",
        "set wb $bx2",
        "set width [expr {$wa + $wb}]",
        "# XS abuts XQ at x = wa. The OUT label is centred on the n-well's lower edge: lift the",
        "# inverter whose well starts lower, so that both wells start at one y and merge (NBL.b).",
        "set nwa [lindex [torsiz_centre $A OUT 0] 1]",
        "set nwb [lindex [torsiz_centre $B OUT 0] 1]",
        "set nw [expr {max($nwa, $nwb)}]",
        "set oya [expr {$nw - $nwa}]",
        "set oyb [expr {$nw - $nwb}]",
        "set hmax [expr {max($oya + $ay2, $oyb + $by2)}]",
        "foreach p {VIN EVAL EVALB OUT VDD} {",
        "    lassign [torsiz_centre $A $p 0] x y",
        "    set qa($p) [list $x [expr {$y + $oya}]]",
        "    lassign [torsiz_centre $B $p $wa] x y",
        "    set qb($p) [list $x [expr {$y + $oyb}]]",
        "}",
        "# tracks (metal3) above the taller inverter, centres 600 nm apart",
        "set y0 [expr {$hmax + 500}]",
        "foreach {net i} {VDD 0 EVALB 1 EVAL 2 VIN 3 Q 4 OUT 5} { set yt($net) [expr {$y0 + 600 * $i}] }",
    ]
    lines += open_cell_lines(cell)[2:]
    lines += [
        "torsiz_box 0 $oya 0 $oya",
        f"getcell {first} child 0 0 parent 0um [torsiz_um $oya]",
        "identify XQ",
        "torsiz_box $wa $oyb $wa $oyb",
        f"getcell {second} child 0 0 parent [torsiz_um $wa] [torsiz_um $oyb]",
        "identify XS",
        "# VSS: a lifted inverter's rail is carried down to y = 0 (the other's rail) on metal1:",
        "# the rail's full height under the cell, and a bar under its VSS label up into its rail",
        "foreach {info ox oy w} [list $A 0 $oya $wa $B $wa $oyb $wb] {",
        "    lassign [dict get $info VSS] sx1 sy1 sx2 sy2",
        "    if {$oy > 0} {",
        "        torsiz_paint metal1 $ox $sy1 [expr {$ox + $w}] $sy2",
        "        torsiz_paint metal1 [expr {$ox + $sx1}] $sy1 [expr {$ox + $sx2}] [expr {$oy + $sy2}]",
        "    }",
        "}",
        "# full-width tracks and their drops",
        "foreach net {VDD EVALB EVAL} {",
        "    torsiz_track 0 $width $yt($net)",
        "    foreach q [list $qa($net) $qb($net)] { torsiz_drop [lindex $q 0] [lindex $q 1] $yt($net) }",
        "}",
        "torsiz_track 0 $width $yt(VIN)",
        "torsiz_drop [lindex $qa(VIN) 0] [lindex $qa(VIN) 1] $yt(VIN)",
        "# Q: XQ's OUT to XS's VIN",
        "set xq1 [lindex $qa(OUT) 0]",
        "set xq2 [lindex $qb(VIN) 0]",
        "torsiz_track [expr {$xq1 - 750}] [expr {$xq2 + 150}] $yt(Q)",
        "torsiz_drop $xq1 [lindex $qa(OUT) 1] $yt(Q)",
        "torsiz_drop $xq2 [lindex $qb(VIN) 1] $yt(Q)",
        "# OUT: XS's OUT",
        "set xo [lindex $qb(OUT) 0]",
        "torsiz_track [expr {$xo - 750}] [expr {$xo + 150}] $yt(OUT)",
        "torsiz_drop $xo [lindex $qb(OUT) 1] $yt(OUT)",
        "# ports, in this order: " + " ".join(PORTS),
        "torsiz_port VIN metal3 0 [expr {$yt(VIN) - 150}] 200 [expr {$yt(VIN) + 150}]",
        "torsiz_port EVAL metal3 0 [expr {$yt(EVAL) - 150}] 200 [expr {$yt(EVAL) + 150}]",
        "torsiz_port EVALB metal3 0 [expr {$yt(EVALB) - 150}] 200 [expr {$yt(EVALB) + 150}]",
        "torsiz_port Q metal3 [expr {$xq1 - 750}] [expr {$yt(Q) - 150}] [expr {$xq1 - 450}] [expr {$yt(Q) + 150}]",
        "torsiz_port OUT metal3 [expr {$xo - 750}] [expr {$yt(OUT) - 150}] [expr {$xo - 450}] [expr {$yt(OUT) + 150}]",
        "torsiz_port VDD metal3 0 [expr {$yt(VDD) - 150}] 200 [expr {$yt(VDD) + 150}]",
        "lassign [dict get $A VSS] sx1 sy1 sx2 sy2",
        "torsiz_paint metal1 $sx1 [expr {$sy1 + $oya}] $sx2 [expr {$sy2 + $oya}]",
        "torsiz_port VSS metal1 $sx1 [expr {$sy1 + $oya}] $sx2 [expr {$sy2 + $oya}]",
    ]
    lines += save_lines(cell, magdir, gdsdir)
    return "\n".join(lines) + "\n"
