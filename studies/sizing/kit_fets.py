"""Writes study copies of the kit's two lvt subckts for nf.sp: vth_* with the width terms of
delvto at the finger width w/nf, body_* with the body resistances divided by nf, both_* with
both changes."""

import pathlib
import re
import sys

DEVICES = ("nfet", "pfet")
BODY = ("rbdb", "rbsb", "rbpb", "rbps", "rbpd")
VARIANTS = {"vth": (True, False), "body": (False, True), "both": (True, True)}


class KitError(Exception):
    pass


def subckt(text, device):
    name = f"sky130_fd_pr__{device}_01v8_lvt"
    start = re.search(rf"^\.subckt\s+{name}\s.*$", text, re.M)
    if not start:
        raise KitError(f"no subckt {name}")
    end = re.compile(rf"^\.ends\s+{name}\s*$", re.M).search(text, start.end())
    if not end:
        raise KitError(f"subckt {name} does not end")
    return name, text[start.start():end.end()]


def body_values(body, name):
    """The body resistances of every model card in a subckt, which must agree."""
    values = {}
    for key in BODY:
        found = set(re.findall(rf"\b{key}\s*=\s*(\S+)", body, re.I))
        if len(found) != 1:
            raise KitError(f"{name}: {key} is {sorted(found) or 'not given'} over its bins")
        values[key] = float(found.pop())
    return values


def variant(body, name, device, label, finger_vth, body_per_finger):
    lines = body.splitlines()
    instance = [index for index, line in enumerate(lines) if line.lower().startswith(f"m{name.lower()} ")]
    delvto = [index for index, line in enumerate(lines) if line.startswith("+ delvto")]
    if len(instance) != 1 or len(delvto) != 1:
        raise KitError(f"{name}: {len(instance)} device lines and {len(delvto)} delvto lines")
    if finger_vth:
        line = lines[delvto[0]]
        if line.count("/w+") != 1 or line.count("(w*l)") != 1:
            raise KitError(f"{name}: the width terms of delvto changed: {line}")
        lines[delvto[0]] = line.replace("/w+", "/(w/nf)+").replace("(w*l)", "((w/nf)*l)")
    if body_per_finger:
        values = body_values(body, name)
        lines[instance[0]] += "".join(f" {key} = {{{value:g}/nf}}" for key, value in values.items())
    lines[0] = lines[0].replace(name, f"{label}_{device}", 1)
    lines[-1] = lines[-1].replace(name, f"{label}_{device}", 1)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        print("usage: kit_fets.py MODELS_FET", file=sys.stderr)
        return 1
    try:
        path = pathlib.Path(argv[0])
        if not path.is_file():
            raise KitError(f"{path}: missing")
        text = path.read_text()
        out = []
        for device in DEVICES:
            name, body = subckt(text, device)
            for label, (finger_vth, body_per_finger) in VARIANTS.items():
                out.append(variant(body, name, device, label, finger_vth, body_per_finger))
    except KitError as error:
        print(f"kit_fets: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
