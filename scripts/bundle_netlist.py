"""Types out a bundle of N identical copies of a subcircuit as one subcircuit of kit devices.

Every kit device instance (X... sky130_fd_pr__...) gets m=N (in place of an m=1), so its current, charge and noise are
N times one copy's, and every capacitor, current source and capacitor-like element is scaled by N.
The copies share one mismatch draw, as identical columns of a bundle should. A device that
already carries another m, an instance of anything but a kit device, a resistor or an unknown element
stops the script: scaling them here would be guesswork.

    python3 scripts/bundle_netlist.py IN.spice SUBCKT N OUT.spice [--name NAME]
"""

import argparse
import re
import sys

KIT_DEVICE = re.compile(r"^sky130_fd_pr__\S+$")
VALUE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


class BundleError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with '+' continuations joined and comments, whole-line and after $, dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BundleError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def scaled_value(token, n):
    """A SPICE number with its suffix, times n."""
    found = VALUE.match(token)
    if not found:
        raise BundleError(f"cannot read the value {token!r}")
    return f"{float(found.group(1)) * n:.6g}{found.group(2)}"


def bundle(text, subckt, n, name):
    lines = logical_lines(text)
    out, inside, found = [], False, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == subckt:
            inside, found = True, True
            out.append(" ".join([".subckt", name] + words[2:]))
            continue
        if not inside:
            continue
        if keyword == ".ends":
            out.append(".ends " + name)
            inside = False
            continue
        kind = keyword[0]
        if kind == "x":
            model = next((w for w in words[1:] if "=" not in w and KIT_DEVICE.match(w)), None)
            if model is None:
                raise BundleError(f"{words[0]}: only kit devices can be bundled")
            multipliers = [w for w in words if w.lower().startswith(("m=", "mult="))]
            if any(w.lower() not in ("m=1", "mult=1") for w in multipliers):
                raise BundleError(f"{words[0]}: already carries a multiplier other than 1")
            out.append(" ".join([w for w in words if w.lower() != "m=1"] + [f"m={n}"]))
        elif kind in "ci":
            if len(words) < 4 or "=" in words[3]:
                raise BundleError(f"{words[0]}: no plain value to scale")
            out.append(" ".join(words[:3] + [scaled_value(words[3], n)] + words[4:]))
        else:
            raise BundleError(f"{words[0]}: element kind '{kind}' is not bundled")
    if not found:
        raise BundleError(f"no .subckt {subckt}")
    if inside:
        raise BundleError(f".subckt {subckt} has no .ends")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("subckt")
    parser.add_argument("count", type=int)
    parser.add_argument("out")
    parser.add_argument("--name", help="name of the bundle subcircuit (default SUBCKT_bundle)")
    args = parser.parse_args(argv)
    if args.count < 1:
        print("bundle_netlist: the count must be at least 1", file=sys.stderr)
        return 2
    try:
        with open(args.netlist) as handle:
            lines = bundle(handle.read(), args.subckt, args.count, args.name or args.subckt + "_bundle")
    except (OSError, BundleError) as error:
        print(f"bundle_netlist: {error}", file=sys.stderr)
        return 2
    header = (f"* {args.count} copies of {args.subckt} as one bundle, typed by scripts/bundle_netlist.py "
              f"from {args.netlist}: generated, do not edit")
    with open(args.out, "w") as handle:
        handle.write("\n".join([header] + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
