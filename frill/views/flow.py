"""Files for any OpenROAD flow that places Frill cells: the routing tracks of the template (as Tcl and as a
tracks.info table) and the outer-track Via1 check, all written from rules/template.toml."""

import re
import sys
from pathlib import Path

from frill import provenance, rules

TRACKS = "make_tracks.tcl"
TRACKS_INFO = "tracks.info"
OUTER_VIA1 = "check_outer_via1.tcl"


class FlowError(Exception):
    pass


def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def routing_layers(path):
    """(name, pitch, offset) of each routing layer of a technology LEF, bottom up."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: cannot read the technology LEF ({error.strerror})") from None
    found = []
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match[1], match[2]
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue
        values = {}
        for key in ("PITCH", "OFFSET"):
            value = re.search(rf"^\s*{key}\s+([0-9.]+)\s*;", body, re.M)
            if not value:
                raise FlowError(f"{path}: routing layer {name} has no single {key}")
            values[key] = float(value[1])
        found.append((name, values["PITCH"], values["OFFSET"]))
    if not found:
        raise FlowError(f"{path}: no routing layers in the technology LEF")
    return found


def layer_tracks(template, layers):
    """(name, x offset, x pitch, y offset, y pitch) of every routing layer: Metal1 and Metal2 on the cell
    template, the rest as the technology LEF gives them."""
    names = [name for name, _, _ in layers]
    if names[:2] != ["Metal1", "Metal2"]:
        raise FlowError(f"the technology LEF's lowest routing layers are {names[:2]}, not Metal1 and Metal2")
    own = (template.column_x(0), template["metal2"]["pitch"], template.track_y(0), template["metal1"]["pitch"])
    return ([(name, *own) for name in names[:2]]
            + [(name, offset, pitch, offset, pitch) for name, pitch, offset in layers[2:]])


FROM_DIE = """\
# make_tracks counts offsets from the die's lower-left corner, while rows sit on the absolute site grid,
# so the template's offsets are moved by that corner
namespace eval frill {}
proc frill::from_die {offset pitch axis} {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set corner [expr {$axis eq "x" ? [[$block getDieArea] xMin] : [[$block getDieArea] yMin]}]
  set step [expr {round($pitch * $dbu)}]
  return [expr {((round($offset * $dbu) - $corner) % $step) / double($dbu)}]
}

"""


def tracks(template, layers):
    """make_tracks for every routing layer, the template's two taken from the die corner."""
    found = layer_tracks(template, layers)
    lines = [f"make_tracks {name} -x_offset [frill::from_die {number(x_offset)} {number(x_pitch)} x] "
             f"-x_pitch {number(x_pitch)} -y_offset [frill::from_die {number(y_offset)} {number(y_pitch)} y] "
             f"-y_pitch {number(y_pitch)}" for name, x_offset, x_pitch, y_offset, y_pitch in found[:2]]
    lines += [f"make_tracks {name} -x_offset {number(x_offset)} -x_pitch {number(x_pitch)} "
              f"-y_offset {number(y_offset)} -y_pitch {number(y_pitch)}"
              for name, x_offset, x_pitch, y_offset, y_pitch in found[2:]]
    comment = "# Metal1 and Metal2 on the Frill template's tracks, the layers above on the technology LEF's"
    return "\n".join([FROM_DIE + comment, *lines, ""])


def tracks_info(template, layers):
    """The same tracks as a table of layer, direction, offset and pitch, for a flow that reads tracks.info."""
    lines = []
    for name, x_offset, x_pitch, y_offset, y_pitch in layer_tracks(template, layers):
        lines += [f"{name} X {number(x_offset)} {number(x_pitch)}", f"{name} Y {number(y_offset)} {number(y_pitch)}"]
    return "\n".join(lines + [""])


OUTER_VIA1_CHECK = """\
# Every Via1 on an outer Metal1 track of a {site} row must use the short landing of Via1_XX
# (Via1_XY has the same Metal1), because the tall one of Via1_YX and Via1_YY breaks M1.b to the
# rail. The router has no per-pin via choice, so source this after detailed routing.

namespace eval frill {{
  variable site {site}
  variable row_height {row_height}
  variable outer_track_y {{{outer_track_y}}}
  variable landing_across {landing_across}
}}

proc frill::check_outer_via1 {{}} {{
  variable site
  variable row_height
  variable outer_track_y
  variable landing_across

  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set height [expr {{round($row_height * $dbu)}}]
  set across [expr {{round($landing_across * $dbu)}}]
  set outer {{}}
  foreach y $outer_track_y {{
    lappend outer [expr {{round($y * $dbu)}}] [expr {{$height - round($y * $dbu)}}]
  }}

  # rows of the site, which other rows may sit beside
  set rows {{}}
  foreach row [$block getRows] {{
    if {{[[$row getSite] getName] eq $site}} {{
      set box [$row getBBox]
      lappend rows [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }}
  }}
  if {{![llength $rows]}} {{
    error "outer Via1: the block has no $site rows"
  }}

  set checked 0
  set wrong {{}}
  foreach net [$block getNets] {{
    if {{[$net getSigType] ne "SIGNAL" || [set wire [$net getWire]] eq "NULL"}} {{
      continue
    }}
    set decoder [odb::dbWireDecoder]
    $decoder begin $wire
    while {{[set op [$decoder next]] != $odb::dbWireDecoder_END_DECODE}} {{
      if {{$op == $odb::dbWireDecoder_TECH_VIA}} {{
        set via [$decoder getTechVia]
      }} elseif {{$op == $odb::dbWireDecoder_VIA}} {{
        set via [$decoder getVia]
      }} else {{
        continue
      }}
      if {{[[$via getBottomLayer] getName] ne "Metal1"}} {{
        continue
      }}
      lassign [$decoder getPoint] x y
      set offset {{}}
      foreach row $rows {{
        lassign $row left bottom right top
        if {{$x >= $left && $x <= $right && $y >= $bottom && $y <= $top}} {{
          set offset [expr {{$y - $bottom}}]
          break
        }}
      }}
      if {{$offset eq "" || $offset ni $outer}} {{
        continue
      }}
      incr checked
      foreach box [$via getBoxes] {{
        if {{[[$box getTechLayer] getName] eq "Metal1" && [$box getDY] != $across}} {{
          lappend wrong "[$net getName] [$via getName] at ([expr {{double($x) / $dbu}}], [expr {{double($y) / $dbu}}])"
        }}
      }}
    }}
  }}
  if {{[llength $wrong]}} {{
    error "Via1 with a tall landing on an outer track: [join $wrong {{; }}]"
  }}
  puts "outer Via1: $checked Via1 on outer Metal1 tracks, all with the $landing_across um landing"
}}

frill::check_outer_via1
"""


def outer_via1(template):
    row, access = template["row"], template["access"]
    return OUTER_VIA1_CHECK.format(
        site=row["site"],
        row_height=number(row["height"]),
        outer_track_y=" ".join(number(template.track_y(track)) for track in access["outer_tracks"]),
        landing_across=number(access["landing_across"]),
    )


def header(template):
    return (f"# Generated by frill.views.flow from {template.path.relative_to(rules.ROOT)}, "
            f"sources digest {provenance.digest([template.path])}; do not edit.\n")


def main(argv):
    if len(argv) != 1:
        print("usage: python -m frill.views.flow OUT_FOLDER", file=sys.stderr)
        return 2
    template = rules.load()
    layers = routing_layers(rules.expand(template["kit"]["technology_lef"]))
    files = {TRACKS: header(template) + tracks(template, layers), OUTER_VIA1: header(template) + outer_via1(template),
             # its readers take every line as a track, so it carries no header
             TRACKS_INFO: tracks_info(template, layers)}
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (out / name).write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (FlowError, provenance.ProvenanceError, rules.RuleTableError) as error:
        print(f"frill.views.flow: {error}", file=sys.stderr)
        sys.exit(1)
