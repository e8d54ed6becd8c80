#!/usr/bin/env python3
# Circuit fault patches of the design value

import argparse
import difflib
import re
import sys
import tomllib
from pathlib import Path

# Every patch applies to the project's design value, whichever file it was made from.
PATCHED = "design/comparator.toml"
FOLDER = "tests/faults"
GRID_UM = 0.005
MIN_FINGER_UM = 0.3
MIN_LENGTH_UM = 0.45


class Refused(Exception):
    pass


def um(value):
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def grid_steps(value):
    """Return the value in grid steps, or None when it lies off the 5 nm grid."""
    steps = round(value / GRID_UM)
    return steps if abs(value - steps * GRID_UM) < 1e-9 else None


def groups(text):
    """Yield (start, end, block text) of every [[groups]] table."""
    starts = [match.start() for match in re.finditer(r"^\[\[groups\]\]$", text, re.MULTILINE)]
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else len(text)
        header = text.index("\n", start) + 1
        following = re.search(r"^\[", text[header:end], re.MULTILINE)
        if following:
            end = header + following.start()
        yield start, end, text[start:end]


def group_block(text, name):
    for start, end, block in groups(text):
        if re.search(rf'^name = "{re.escape(name)}"$', block, re.MULTILINE):
            return start, end, block
    raise Refused(f"the design has no group {name}")


def unit_block(text, name):
    match = re.search(rf"^\[units\.{re.escape(name)}\]$.*?(?=^\[|\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise Refused(f"the design has no unit {name}")
    return match.start(), match.end(), match.group(0)


def set_key(block, key, value):
    changed, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", block, count=1, flags=re.MULTILINE)
    if count != 1:
        raise Refused(f"no key {key} in the block that starts {block.splitlines()[0]!r}")
    return changed


def replace(text, span, new):
    start, end, _ = span
    return text[:start] + new + text[end:]


def group(design, name):
    found = [entry for entry in design.get("groups", []) if entry.get("name") == name]
    if not found:
        raise Refused(f"the design has no group {name}")
    if len(found) > 1:
        raise Refused(f"the design has {len(found)} groups named {name}, where a fault needs one")
    return found[0]


def unit(design, name):
    found = design.get("units", {}).get(name)
    if found is None:
        raise Refused(f"the design has no unit {name}")
    return found


def add_unit(text, design, source, name, width):
    """Insert a copy of unit source named name, at the given width, right after source."""
    if name in design.get("units", {}):
        raise Refused(f"the design already has a unit {name}")
    span = unit_block(text, source)
    copy = set_key(span[2].replace(f"[units.{source}]", f"[units.{name}]", 1), "w_um", um(width))
    if not copy.endswith("\n\n"):
        copy = copy.rstrip("\n") + "\n\n"
    return text[: span[1]] + copy + text[span[1] :]


def tail_cascode_removed(text, design):
    # take the mirror unit to the minimum length
    tail = group(design, "MT")
    cascode = group(design, "MTC")
    if cascode["source"] != tail["drain"]:
        raise Refused(f"MTC's source {cascode['source']} is not MT's drain {tail['drain']}, so MTC cannot be cut out")
    name = tail["unit"]
    sharing = [entry["name"] for entry in design["groups"] if entry["unit"] == name]
    length = unit(design, name)["l_um"]
    text = replace(text, unit_block(text, name), set_key(unit_block(text, name)[2], "l_um", um(MIN_LENGTH_UM)))

    # tie MT to the common source and drop the cascode
    text = replace(text, group_block(text, "MTC"), "")
    mirror = group_block(text, "MT")
    text = replace(text, mirror, set_key(mirror[2], "drain", f'"{cascode["drain"]}"'))

    story = (
        f"The tail cascode MTC is removed and MT drains straight into the common source {cascode['drain']}.\n"
        f"The {name} unit, which {listing(sharing)} share, goes from L = {um(length)} um to the minimum\n"
        f"{um(MIN_LENGTH_UM)} um, so the tail current stays near its design value while the tail's output\n"
        "resistance falls. The CMRR row must catch it.\n"
    )
    return text, story


def load_pmos_narrow(text, design):
    diode, output = group(design, "M3"), group(design, "M4")
    if diode["unit"] != output["unit"]:
        raise Refused(
            f"M3 ({diode['unit']}) and M4 ({output['unit']}) use different units, so M4 has no twin to narrow"
        )
    name = output["unit"]
    source = unit(design, name)
    finger = source["w_um"] / source["ng"]

    # Round the narrow finger to the grid, and refuse one that the device rules forbid.
    narrow = round(finger * 0.8 / GRID_UM) * GRID_UM
    if narrow < MIN_FINGER_UM - 1e-9:
        raise Refused(
            f"80% of the {name} finger of {um(finger)} um is {um(narrow)} um on the grid, "
            f"under the device minimum of {um(MIN_FINGER_UM)} um, so M4 cannot be drawn 20% narrower"
        )
    text = add_unit(text, design, name, f"{name}_narrow", narrow * source["ng"])
    block = group_block(text, "M4")
    text = replace(text, block, set_key(block[2], "unit", f'"{name}_narrow"'))

    story = (
        f"The output-side load device M4 is drawn {100 - 100 * narrow / finger:.0f}% narrower than M3.\n"
        f"Every M4 unit takes a copy of the {name} unit with fingers of {um(narrow)} um in place of {um(finger)} um,\n"
        "which unbalances the mirror load and shifts the input offset. The offset row must catch it.\n"
    )
    return text, story


def second_stage_bias_halved(text, design):
    sink = group(design, "M6")
    count, name = sink["count"], sink["unit"]
    source = unit(design, name)
    tail = (
        "Half the sink current discharges the load, so the falling output edge slows.\n"
        "The delay row must catch it.\n"
    )

    # halve an even count
    if count % 2 == 0:
        block = group_block(text, "M6")
        text = replace(text, block, set_key(block[2], "count", str(count // 2)))
        return text, f"The second-stage sink M6 keeps {count // 2} of its {count} {name} units.\n" + tail

    # An odd count keeps its units, each at half the width, because a rounded count would cut more than half.
    finger = source["w_um"] / source["ng"]
    half = finger / 2
    if half < MIN_FINGER_UM - 1e-9:
        problem = f"under the device minimum of {um(MIN_FINGER_UM)} um"
    elif grid_steps(half) is None:
        problem = "off the 5 nm grid"
    else:
        problem = None
    if problem:
        raise Refused(
            f"M6 has an odd count of {count}, and half of its {name} finger of {um(finger)} um is {half:.4f} um, "
            f"{problem}, so the sink cannot be halved exactly; give M6 an even count or a finger of at least "
            f"{um(2 * MIN_FINGER_UM)} um that is a multiple of 10 nm"
        )
    text = add_unit(text, design, name, f"{name}_half", half * source["ng"])
    block = group_block(text, "M6")
    text = replace(text, block, set_key(block[2], "unit", f'"{name}_half"'))
    story = (
        f"The second-stage sink M6 keeps its {count} units, each a copy of the {name} unit at half its width\n"
        f"({um(half * source['ng'])} um in place of {um(source['w_um'])} um, {source['ng']} fingers).\n" + tail
    )
    return text, story


def tail_cascode_gate_on_ibias(text, design):
    cascode = group(design, "MTC")
    if cascode["gate"] == "ibias":
        raise Refused("MTC's gate is already on ibias")
    block = group_block(text, "MTC")
    text = replace(text, block, set_key(block[2], "gate", '"ibias"'))
    story = (
        f"The tail cascode MTC takes its gate from ibias in place of {cascode['gate']}.\n"
        "Its gate then sits one mirror gate-source voltage above ground, so MT is left with a few mV\n"
        "across it and works in triode while the gain, CMRR, offset and delay rows still hold.\n"
        "The mt_margin row of the operating-point bench must catch it.\n"
    )
    return text, story


FAULTS = {
    "tail_cascode_removed": tail_cascode_removed,
    "load_pmos_narrow": load_pmos_narrow,
    "second_stage_bias_halved": second_stage_bias_halved,
    "tail_cascode_gate_on_ibias": tail_cascode_gate_on_ibias,
}


def patches(design_path):
    """Return the text of every patch, or raise Refused."""
    try:
        text = design_path.read_text()
    except OSError as error:
        raise Refused(f"cannot read {design_path}: {error}")
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise Refused(f"cannot read {design_path} as TOML: {error}")

    written = {}
    for name, plant in FAULTS.items():
        try:
            faulted, story = plant(text, design)
            tomllib.loads(faulted)
        except Refused as error:
            raise Refused(f"{name}: {error}")
        except (KeyError, TypeError, ZeroDivisionError) as error:
            raise Refused(f"{name}: {design_path} lacks a field the fault reads ({error!r})")
        except tomllib.TOMLDecodeError as error:
            raise Refused(f"{name}: the faulted design is no longer TOML ({error})")
        diff = difflib.unified_diff(
            text.splitlines(keepends=True),
            faulted.splitlines(keepends=True),
            fromfile=f"a/{PATCHED}",
            tofile=f"b/{PATCHED}",
        )
        notice = (
            f"Deliberate test bug, generated by tests/faults/make_patches.py from {design_path}; "
            "rerun that script rather than editing this file.\n"
        )
        written[name] = notice + story + "\n" + "".join(diff)
    return written


def main():
    parser = argparse.ArgumentParser(description="Write the circuit fault patches of a design value.")
    parser.add_argument("design", nargs="?", default=PATCHED, help=f"design value (default {PATCHED})")
    parser.add_argument("folder", nargs="?", default=FOLDER, help=f"folder of the patches (default {FOLDER})")
    arguments = parser.parse_args()

    # plant every fault before writing any patch
    try:
        written = patches(Path(arguments.design))
    except Refused as error:
        print(f"make_patches: {error}", file=sys.stderr)
        return 1

    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in written.items():
        path = folder / f"{name}.patch"
        path.write_text(text)
        print(f"make_patches: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
