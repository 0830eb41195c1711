"""Tile template of iris-pad, read from the kit's I/O and technology LEF."""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

from iris import kit, layers, lef

OUT = kit.ROOT / "iris" / "template.toml"

TILE_CELL = "sg13g2_IOPadIn"
CORNER_CELL = "sg13g2_Corner"
PAD_PIN = "pad"
RAIL_LAYERS = layers.TOP_METALS
ROUTING_LAYERS = tuple(layers.ROUTING)
LOWER_METALS = layers.LOWER_METALS
SIGNAL_LAYER = "Metal2"
BIAS_LAYER = "Metal4"
BIAS_CUTS = ("Via3", "Via4")
RULES_TITLE = "SG13G2 Layout Rules"

# Policy numbers
KEEPOUT = Decimal("3.0")
KEEPOUT_LAYERS = LOWER_METALS + ("Activ", "NWell")
SIGNAL_SLOTS = (1, 2)
BIAS_COUNT = 4
BIAS_MARGIN = Decimal("1.0")
BIAS_BELOW_RAIL = "vdd"

BIAS_RULE = (
    "Tracks lie in the gap between TopMetal rails directly below the lowest TopMetal1 "
    "range of vdd, shrunk by the margin on both sides, so no rail needs a via stack "
    "through them. They sit on the Metal4 pitch counted from the Metal4 offset, starting "
    "at the lowest track whose wire fits the band, and use every step-th track, where step "
    "is the least number of pitches at which two Via3 or Via4 landings on Metal4 keep the "
    "Metal4 minimum spacing."
)

TAP_POLICY = {
    "ntap": "ntap1",
    "ptap": "ptap1",
    "isolation": "isolbox",
    "latchup_source": f"{RULES_TITLE}, section 7.2.2",
    "guard_source": f"{RULES_TITLE}, section 7.2.1",
    "wells": "Every NWell is tied by ntap1 and the substrate and every PWell by ptap1, "
    "so that LVS sees each tie.",
    "pad_devices": "An NMOS whose drain is on a pad is ringed by ptap1 to vss, a PMOS by "
    "ntap1 to its supply, with a double ring between NMOS and PMOS buffers and toward "
    "internal circuits.",
    "thin_oxide_on_io_rail": "A thin-oxide device on the 3.3 V rail has its bulk tied to "
    "its own source. A PMOS gets its own NWell tied by ntap1. An NMOS above the bottom of a "
    "stack sits in an isolated PWell (nBuLay with an NWell ring tied by ntap1) with ptap1 "
    "inside.",
}


class TemplateError(lef.LefError):
    pass


# Numbers

def um(value, dbu):
    return Decimal(value) / dbu


# I/O LEF

def _macro(root, name, dbu, path):
    macro = lef.named(root, "MACRO", name, path)
    size = lef.size(macro, dbu, path)
    site = macro.find("SITE")
    if not site or len(site[0].tokens) != 2:
        raise TemplateError(f"{path}:{macro.line}: MACRO {name} names no SITE")
    return macro, size, site[0].tokens[1]


def check_tile(pitch, height, site_size, dbu, path):
    site_width, site_height = site_size
    if pitch % site_width:
        raise TemplateError(
            f"{path}: pitch {um(pitch, dbu)} um is not a whole number of {um(site_width, dbu)} um sites"
        )
    if height != site_height:
        raise TemplateError(
            f"{path}: tile height {um(height, dbu)} um differs from the site height {um(site_height, dbu)} um"
        )


def rail_ranges(rails, pitch, height, dbu, path):
    """Per rail and layer the sorted y ranges; every rect must cross the tile and stay in it."""
    ranges = {}
    for rail, shapes in rails.items():
        for layer, (x1, y1, x2, y2) in shapes:
            if (x1, x2) != (0, pitch):
                raise TemplateError(
                    f"{path}: rail {rail} on {layer} spans x {um(x1, dbu)} to {um(x2, dbu)} um, "
                    f"not the whole tile 0 to {um(pitch, dbu)}"
                )
            if y1 < 0 or y2 > height:
                raise TemplateError(
                    f"{path}: rail {rail} on {layer} spans y {um(y1, dbu)} to {um(y2, dbu)} um, "
                    f"outside the tile 0 to {um(height, dbu)}"
                )
            ranges.setdefault(rail, {}).setdefault(layer, []).append((y1, y2))
    for layers in ranges.values():
        for spans in layers.values():
            spans.sort()
    return ranges


def check_overlaps(ranges, dbu, path):
    by_layer = {}
    for rail, layers in ranges.items():
        for layer, spans in layers.items():
            by_layer.setdefault(layer, []).extend((lo, hi, rail) for lo, hi in spans)
    for layer, spans in by_layer.items():
        spans.sort()
        for (lo, hi, rail), (next_lo, next_hi, next_rail) in zip(spans, spans[1:]):
            if next_lo < hi or (next_lo == hi and rail != next_rail):
                raise TemplateError(
                    f"{path}: on {layer} rail {rail} at y {um(lo, dbu)} to {um(hi, dbu)} um meets "
                    f"rail {next_rail} at y {um(next_lo, dbu)} to {um(next_hi, dbu)} um"
                )


def read_io(path, dbu):
    root = lef.read_lef(path)

    tile, (pitch, height), site_name = _macro(root, TILE_CELL, dbu, path)
    site_size = lef.site_size(root, site_name, dbu, path)
    check_tile(pitch, height, site_size, dbu, path)

    _, corner_size, corner_site = _macro(root, CORNER_CELL, dbu, path)
    corner_site_size = lef.site_size(root, corner_site, dbu, path)
    if corner_size != (height, height) or corner_site_size != corner_size:
        raise TemplateError(
            f"{path}: {CORNER_CELL} and its site {corner_site} must both be "
            f"{um(height, dbu)} um square, the tile height"
        )

    rails, uses, pad = {}, {}, None
    for pin in tile.blocks("PIN"):
        use = pin.find("USE")
        use = use[0].tokens[1].upper() if use and len(use[0].tokens) == 2 else ""
        if use in ("POWER", "GROUND"):
            rails[pin.name] = lef.rects(pin, dbu, path)
            uses[pin.name] = use
        elif pin.name == PAD_PIN:
            pad = lef.rects(pin, dbu, path)
    if not rails:
        raise TemplateError(f"{path}: MACRO {TILE_CELL} has no power or ground pin")

    ranges = rail_ranges(rails, pitch, height, dbu, path)
    check_overlaps(ranges, dbu, path)
    for rail, layers in ranges.items():
        if "TopMetal1" not in layers:
            raise TemplateError(f"{path}: rail {rail} has no port on TopMetal1")

    if pad is None:
        raise TemplateError(f"{path}: MACRO {TILE_CELL} has no pin {PAD_PIN}")
    pad_rects = {}
    for layer, rect in pad:
        if layer in pad_rects:
            raise TemplateError(f"{path}: pin {PAD_PIN} has more than one rectangle on {layer}")
        pad_rects[layer] = rect
    missing = [layer for layer in RAIL_LAYERS if layer not in pad_rects]
    if missing:
        raise TemplateError(f"{path}: pin {PAD_PIN} has no rectangle on {', '.join(missing)}")
    ours = {pad_rects[layer] for layer in RAIL_LAYERS}
    if len(ours) != 1:
        raise TemplateError(f"{path}: pin {PAD_PIN} differs between TopMetal1 and TopMetal2")
    ours = ours.pop()
    x1, y1, x2, y2 = ours
    if y1 != 0 or x1 < 0 or x2 > pitch:
        raise TemplateError(f"{path}: pin {PAD_PIN} must start at the pad edge y = 0 inside the tile")
    for rail, layers in ranges.items():
        for layer in RAIL_LAYERS:
            for lo, hi in layers.get(layer, []):
                if lo <= y2 and hi >= y1:
                    raise TemplateError(f"{path}: pin {PAD_PIN} overlaps rail {rail} on {layer}")

    return {
        "pitch": pitch,
        "height": height,
        "site": site_name,
        "site_size": site_size,
        "corner_size": corner_size,
        "corner_site": corner_site,
        "corner_site_size": corner_site_size,
        "rails": ranges,
        "uses": uses,
        "pad": ours,
        "kit_pad": pad_rects,
    }


# Derived tracks

def track_step(pitch, landing, spacing):
    """Least number of pitches at which two via landings keep the minimum spacing."""
    step = 1
    while step * pitch - landing < spacing:
        step += 1
    return step


def tracks(offset, pitch, width, low, high, step=1):
    """Centres of wires on the grid whose whole width lies in [low, high]."""
    n = -(-(2 * (low - offset) + width) // (2 * pitch))
    centres = []
    while 2 * (offset + n * pitch) + width <= 2 * high:
        centres.append(offset + n * pitch)
        n += step
    return centres


def signal_tracks(layer, tile_width, margin):
    return tracks(layer["offset"], layer["pitch"], layer["width"], margin, tile_width - margin)


def bias_tracks(io, tech):
    thick = []
    for layers in io["rails"].values():
        for layer in RAIL_LAYERS:
            thick.extend(layers.get(layer, []))
    if BIAS_BELOW_RAIL not in io["rails"]:
        raise TemplateError(f"no rail {BIAS_BELOW_RAIL} to place the bias bus under")
    top = io["rails"][BIAS_BELOW_RAIL]["TopMetal1"][0][0]
    below = [hi for lo, hi in thick if hi <= top]
    if any(lo < top < hi for lo, hi in thick):
        raise TemplateError(f"a TopMetal rail crosses the lower edge of {BIAS_BELOW_RAIL}")
    gap = (max(below) if below else 0, top)

    dbu = tech["dbu"]
    margin = int(BIAS_MARGIN * dbu)
    band = (gap[0] + margin, gap[1] - margin)
    layer = tech["layers"][BIAS_LAYER]
    landing = max(c["width"] + 2 * c["enclosure"] for c in tech["cuts"].values())
    step = track_step(layer["pitch"], landing, layer["spacing"])
    centres = tracks(layer["offset"], layer["pitch"], layer["width"], band[0], band[1], step)
    if len(centres) < BIAS_COUNT:
        raise TemplateError(
            f"the bias band y {um(band[0], dbu)} to {um(band[1], dbu)} holds {len(centres)} "
            f"{BIAS_LAYER} tracks, {BIAS_COUNT} are needed"
        )
    return {"gap": gap, "band": band, "step": step, "landing": landing, "y": centres[:BIAS_COUNT]}


def check_keepout(keepout, limits):
    """The keep-out must clear the largest spacing that a kit shape at the edge asks of ours."""
    name, value = max(limits.items(), key=lambda item: (item[1], item[0]))
    if keepout < value:
        raise TemplateError(f"keep-out {keepout} is less than {name} {value}")
    return name, value


# Layout rules and DRC values

RULE_ROW = re.compile(r"^\s*(LU\.[ab])\s+\S.*?\s(\d+(?:\.\d+)?)\s*$")
SECTION = re.compile(r"^\s*7\.2\.2\s+\S")
LEADER = re.compile(r"\.\s\.")
NEXT_SECTION = re.compile(r"^\s*(?:7\.[3-9]|7\.2\.[3-9]|[89]\.)\S*\s+[A-Z]")


def rules_text(path):
    path = Path(path)
    if path.suffix.lower() != ".pdf":
        try:
            return path.read_text()
        except OSError as error:
            raise TemplateError(f"cannot read {path}: {error.strerror}") from None
    if not shutil.which("pdftotext"):
        raise TemplateError("pdftotext is not installed (Debian package poppler-utils)")
    result = subprocess.run(
        ["pdftotext", "-layout", str(path), "-"], capture_output=True, text=True, timeout=120
    )
    if result.returncode:
        raise TemplateError(f"pdftotext failed on {path}: {result.stderr.strip()}")
    return result.stdout


def latchup_rules(text, path):
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if SECTION.match(line) and not LEADER.search(line)]
    if not starts:
        raise TemplateError(f"{path}: no section 7.2.2")
    found = {}
    for line in lines[starts[0] + 1:]:
        if NEXT_SECTION.match(line):
            break
        match = RULE_ROW.match(line)
        if match:
            found[match.group(1)] = Decimal(match.group(2))
    missing = [rule for rule in ("LU.a", "LU.b") if rule not in found]
    if missing:
        raise TemplateError(f"{path}: section 7.2.2 has no row {', '.join(missing)}")
    return found


def drc_values(path, keys):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise TemplateError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TemplateError(f"{path}: not JSON ({error})") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise TemplateError(f"{path}: no drc_rules table")
    values = {}
    for key in keys:
        value = rules.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise TemplateError(f"{path}: no number {key}")
        values[key] = Decimal(str(value))
    return values


# Template

def _source_name(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(kit.kit_root().resolve()).as_posix(), True
    except (kit.KitError, ValueError):
        return path.name, False


def build(io_lef, tech_lef, rules, drc_json):
    tech = lef.read_tech(tech_lef, ROUTING_LAYERS, BIAS_CUTS)
    dbu = tech["dbu"]
    io = read_io(io_lef, dbu)

    def length(value):
        return um(value, dbu)

    def spans(values):
        return [[length(lo), length(hi)] for lo, hi in values]

    lu = latchup_rules(rules_text(rules), rules)
    deck = drc_values(drc_json, ("LU_a", "LU_b", "NW_b1", "Act_b"))
    for rule, key in (("LU.a", "LU_a"), ("LU.b", "LU_b")):
        if lu[rule] != deck[key]:
            raise TemplateError(
                f"{rule} is {lu[rule]} in the layout rules but {deck[key]} in the DRC values {drc_json}"
            )

    limits = {f"{name} spacing": length(tech["layers"][name]["largest_spacing"]) for name in LOWER_METALS}
    limits["NW.b1"] = deck["NW_b1"]
    limits["Act.b"] = deck["Act_b"]
    keepout_rule, keepout_limit = check_keepout(KEEPOUT, limits)

    signal = tech["layers"][SIGNAL_LAYER]
    if signal["direction"] != "VERTICAL":
        raise TemplateError(f"{tech_lef}: {SIGNAL_LAYER} is not VERTICAL, so its tracks cannot reach the core edge")
    site_width = io["site_size"][0]
    repeat = math.lcm(signal["pitch"], site_width)
    margin = int(KEEPOUT * dbu)
    signal_tiles = []
    for slots in SIGNAL_SLOTS:
        width = slots * io["pitch"]
        signal_tiles.append({
            "slots": slots,
            "width": length(width),
            "x": [length(x) for x in signal_tracks(signal, width, margin)],
        })

    bias = bias_tracks(io, tech)
    bias_layer = tech["layers"][BIAS_LAYER]

    order = sorted(io["rails"], key=lambda rail: (io["rails"][rail]["TopMetal1"][0][0], rail))
    rails = {"layers": list(RAIL_LAYERS), "names": order}
    lower = {}
    for rail in order:
        layers = io["rails"][rail]
        rails[rail] = {"use": io["uses"][rail]}
        for layer in RAIL_LAYERS:
            rails[rail][layer] = spans(layers.get(layer, []))
        others = {layer: spans(layers[layer]) for layer in sorted(layers) if layer not in RAIL_LAYERS}
        if others:
            lower[rail] = others

    io_name, io_in_kit = _source_name(io_lef)
    tech_name, tech_in_kit = _source_name(tech_lef)
    drc_name, _ = _source_name(drc_json)
    pad_x1, pad_y1, pad_x2, pad_y2 = io["pad"]
    layer_order = {name: index for index, name in enumerate(ROUTING_LAYERS)}
    pad_layers = sorted(io["kit_pad"], key=lambda name: (layer_order.get(name, len(layer_order)), name))

    template = {
        "sources": {
            "io_lef": io_name,
            "tech_lef": tech_name,
            "drc_values": drc_name,
            "layout_rules": RULES_TITLE,
            "tile_cell": TILE_CELL,
            "corner_cell": CORNER_CELL,
        },
        "units": {"database_microns": dbu, "manufacturing_grid": length(tech["grid"])},
        "tile": {
            "pitch": length(io["pitch"]),
            "height": length(io["height"]),
            "pad_edge": length(0),
            "core_edge": length(io["height"]),
            "site": io["site"],
            "site_width": length(io["site_size"][0]),
            "site_height": length(io["site_size"][1]),
        },
        "corner": {
            "cell": CORNER_CELL,
            "width": length(io["corner_size"][0]),
            "height": length(io["corner_size"][1]),
            "site": io["corner_site"],
            "site_width": length(io["corner_site_size"][0]),
            "site_height": length(io["corner_site_size"][1]),
        },
        "rails": rails,
        "kit_lower_rails": lower,
        "pad_pin": {
            "name": PAD_PIN,
            "layers": ["TopMetal2", "TopMetal1"],
            "x": [length(pad_x1), length(pad_x2)],
            "y": [length(pad_y1), length(pad_y2)],
            "kit": {layer: [length(v) for v in io["kit_pad"][layer]] for layer in pad_layers},
        },
        "layers": {
            name: {
                "direction": layer["direction"],
                "pitch": length(layer["pitch"]),
                "offset": length(layer["offset"]),
                "width": length(layer["width"]),
                "spacing": length(layer["spacing"]),
            }
            for name, layer in tech["layers"].items()
        },
        "signal_pins": {
            "layer": SIGNAL_LAYER,
            "edge": length(io["height"]),
            "width": length(signal["width"]),
            "pitch": length(signal["pitch"]),
            "offset": length(signal["offset"]),
            "margin": KEEPOUT,
            "grid_repeat": length(repeat),
            "tiles": signal_tiles,
        },
        "bias_bus": {
            "layer": BIAS_LAYER,
            "preferred_direction": bias_layer["direction"],
            "rule": BIAS_RULE,
            "below_rail": BIAS_BELOW_RAIL,
            "gap": [length(v) for v in bias["gap"]],
            "margin": BIAS_MARGIN,
            "band": [length(v) for v in bias["band"]],
            "via_landing": length(bias["landing"]),
            "step": bias["step"],
            "width": length(bias_layer["width"]),
            "count": BIAS_COUNT,
            "y": [length(v) for v in bias["y"]],
        },
        "keepout": {
            "width": KEEPOUT,
            "layers": list(KEEPOUT_LAYERS),
            "sides": "both outer sides of a macro",
            "largest_spacing_rule": keepout_rule,
            "largest_spacing": keepout_limit,
        },
        "taps": {
            **{k: TAP_POLICY[k] for k in ("ntap", "ptap", "isolation")},
            "lu_a": lu["LU.a"],
            "lu_b": lu["LU.b"],
            **{k: TAP_POLICY[k] for k in TAP_POLICY if k not in ("ntap", "ptap", "isolation")},
        },
    }

    source = "the kit's " if io_in_kit and tech_in_kit else ""
    header = (
        f"# Generated by python3 -m iris.template from {source}{Path(io_lef).name} and "
        f"{Path(tech_lef).name}; do not edit.\n"
        f"# Latch-up distances from the {RULES_TITLE}, section 7.2.2. Policy numbers are set in iris/template.py.\n"
    )
    return header + dumps(template)


# TOML writing

BARE_KEY = re.compile(r"^[A-Za-z0-9_-]+$")


def _key(key):
    return key if BARE_KEY.match(key) else json.dumps(key)


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, Decimal):
        text = format(value.normalize(), "f")
        return text if "." in text else text + ".0"
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        items = [_value(v) for v in value]
        if len(items) <= 10:
            return "[" + ", ".join(items) + "]"
        rows = [", ".join(items[i:i + 10]) for i in range(0, len(items), 10)]
        return "[\n    " + ",\n    ".join(rows) + ",\n]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{_key(k)} = {_value(v)}" for k, v in value.items()) + " }"
    raise TypeError(f"no TOML form for {value!r}")


def _is_table_list(value):
    return isinstance(value, list) and value and all(isinstance(v, dict) for v in value)


def dumps(data, prefix=""):
    lines = []
    for key, value in data.items():
        if not isinstance(value, dict) and not _is_table_list(value):
            lines.append(f"{_key(key)} = {_value(value)}")
    text = "\n".join(lines) + ("\n" if lines else "")

    for key, value in data.items():
        name = f"{prefix}{_key(key)}"
        if isinstance(value, dict):
            body = dumps(value, name + ".")
            # Tables of tables only get no header of their own; TOML makes them implicitly.
            text += body if body.startswith("\n") else f"\n[{name}]\n" + body
        elif _is_table_list(value):
            for item in value:
                text += f"\n[[{name}]]\n" + dumps(item, name + ".")
    return text


def load(path=OUT):
    """The committed template as a dict."""
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iris.template", description="Write the tile template.")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--io-lef", type=Path)
    parser.add_argument("--tech-lef", type=Path)
    parser.add_argument("--rules", type=Path, help="layout rules, PDF or text from pdftotext -layout")
    parser.add_argument("--drc-values", type=Path, help="the kit's DRC rule values (JSON)")
    args = parser.parse_args(argv)

    try:
        io_lef = args.io_lef or kit.io_lef()
        tech_lef = args.tech_lef or kit.tech_lef()
        rules = args.rules or kit.kit_root() / "libs.doc/doc/SG13G2_os_layout_rules.pdf"
        drc_json = args.drc_values or (
            kit.kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
        )
        text = build(io_lef, tech_lef, rules, drc_json)
    except (lef.LefError, kit.KitError) as error:
        print(f"iris.template: error: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
