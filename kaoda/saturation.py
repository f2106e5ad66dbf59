"""Saturation of int1's OTA devices, read from an ngspice `show` dump.

The loop bench runs on int1 as a schematic (signoff/kaoda.toml) and as the
extracted layout (signoff/kaoda_int1.toml). The schematic names the OTA's
devices xint1.xota.xmN; the extraction flattens the OTA into int1, splits
every device into its fingers and numbers them anew. So each extracted finger
is matched to its schematic device by its gate net and its pair of
source/drain nets, after the OTA's nets are renamed as the extraction names
them (an internal net n becomes xota_n, a port takes int1's net).

Every finger of each checked device must have |vds| - |vdsat| >= 0. Left out:
the diodes xm12, xm14, xm16, xm18 and xm22, and xm13, whose vds is held at the
vgs of xm12, because PSP reports a weak-inversion vdsat about 5 kT/q above vgs
at 4 uA and 125 C; and the replicas xm19 and xm20, which sit at the triode
edge by design.

    python3 -m kaoda.saturation DUMP...

runs from the project's root as a bench's post: $SIGNOFF_DIR holds
cells.spice, the netlist of the run, and each DUMP, the output of
`show n : vds vdss` after one operating point. Prints the smallest margin of
each dump and exits 1 if a device is out of saturation or if anything cannot
be read.
"""

import os
import re
import sys

from kaoda.reduce import ReduceError, logical_lines, parse_mosfet

CHECKED = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "xm9",
           "xm10", "xm11", "xm15", "xm17", "xm21")
INSTANCE = "xint1"          # int1 in the loop bench
OTA_INSTANCE = "xota"       # the OTA inside kaoda_int1


class SaturationError(Exception):
    """A netlist or dump that cannot be read, or a device that cannot be found."""


def subckts(text):
    """Subcircuits of a SPICE netlist: name -> (ports, element lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = words[1].lower()
            found[current] = (ports, [])
        elif key == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def mosfets(elements):
    """MOSFET instances of a subcircuit body: name -> (d, g, s, model)."""
    result = {}
    for line in elements:
        try:
            device = parse_mosfet(line)
        except ReduceError as error:
            raise SaturationError(str(error)) from error
        if device is not None:
            name, d, g, s, _, model, _ = device
            result[name.lower()] = (d, g, s, model)
    return result


def parse_dump(text):
    """`show n : vds vdss` -> {instance path: (vds, vdss)}.

    ngspice cuts device names to 21 characters, so a device is keyed by its
    path before '.nsg'; a name cut before that point is kept whole, and a
    checked device that it hides is then missing from the dump."""
    values = {}
    names = None
    columns = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
            columns = {}
        elif words[0] in ("vds", "vdss") and names is not None:
            if len(words) != len(names) + 1:
                raise SaturationError("dump line does not match its devices: " + line)
            # devices of other OSDI models (rsil) have no vds: '?'
            columns[words[0]] = [None if set(w) == {"?"} else float(w)
                                 for w in words[1:]]
            if len(columns) == 2:
                for k, name in enumerate(names):
                    path = name.split(".nsg")[0]
                    values[path] = (columns["vds"][k], columns["vdss"][k])
    if not values:
        raise SaturationError("no vds/vdss values in the dump")
    return values


def fingers(run_netlist, int1_schematic, ota_schematic):
    """Checked schematic OTA device -> instance paths of its devices in the run."""
    run = subckts(run_netlist)
    if "kaoda_int1" not in run:
        raise SaturationError("the run's netlist has no kaoda_int1")
    ports, body = run["kaoda_int1"]
    names = [line.split()[0].lower() for line in body]
    if OTA_INSTANCE in names:
        # schematic: the OTA is still an instance of its own
        return {dev: ["n.%s.%s.%s" % (INSTANCE, OTA_INSTANCE, dev)] for dev in CHECKED}

    # extracted: match fingers by nets
    ota_ports, ota_body = subckts(ota_schematic)["kaoda_ota"]
    int1_body = subckts(int1_schematic)["kaoda_int1"][1]
    line = [element.split() for element in int1_body if element.split()[0].lower() == OTA_INSTANCE]
    if len(line) != 1:
        raise SaturationError("kaoda_int1's schematic has no single xota")
    actual = [w for w in line[0][1:] if "=" not in w][:-1]
    if len(actual) != len(ota_ports):
        raise SaturationError("xota's nets do not match kaoda_ota's ports")
    rename = dict(zip(ota_ports, actual))

    def net(n):
        return rename.get(n, OTA_INSTANCE + "_" + n)

    wanted = {}
    for dev, (d, g, s, model) in mosfets(ota_body).items():
        if dev in CHECKED:
            wanted[(model, net(g), frozenset((net(d), net(s))))] = dev
    result = {dev: [] for dev in CHECKED}
    for inst, (d, g, s, model) in mosfets(body).items():
        dev = wanted.get((model, g, frozenset((d, s))))
        if dev is not None:
            result[dev].append("n.%s.%s" % (INSTANCE, inst))
    missing = [dev for dev in CHECKED if not result[dev]]
    if missing:
        raise SaturationError("no extracted device matches " + ", ".join(missing))
    return result


def margins(devices, values):
    """Smallest |vds| - |vdsat| of each checked device over its fingers."""
    result = {}
    for dev, paths in devices.items():
        worst = None
        for path in paths:
            if path not in values:
                raise SaturationError("the dump has no " + path)
            vds, vdss = values[path]
            if vds is None or vdss is None:
                raise SaturationError("the dump has no vds or vdsat of " + path)
            margin = abs(vds) - abs(vdss)
            worst = margin if worst is None else min(worst, margin)
        result[dev] = worst
    return result


def main(argv):
    if len(argv) < 2:
        print(__doc__)
        return 2
    dumps = argv[1:]
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        with open(os.path.join(run_dir, "cells.spice")) as f:
            run_netlist = f.read()
        with open("cells/kaoda_int1.spice") as f:
            int1 = f.read()
        with open("cells/kaoda_ota.spice") as f:
            ota = f.read()
        devices = fingers(run_netlist, int1, ota)
        healthy = True
        for dump in dumps:
            with open(os.path.join(run_dir, dump)) as f:
                found = margins(devices, parse_dump(f.read()))
            label = re.sub(r"\.txt$", "", os.path.basename(dump))
            for dev, margin in sorted(found.items()):
                if margin < 0:
                    print("FAIL: OTA device %s not saturated (%s), vds - vdsat = %.4g V"
                          % (dev, label, margin))
                    healthy = False
            print("%s: smallest vds - vdsat in int1's OTA %.4g V (%s), over %d devices"
                  % (label, min(found.values()), min(found, key=found.get),
                     sum(len(p) for p in devices.values())))
            print("%s: vds - vdsat in V, " % label
                  + ", ".join("%s %.3f" % (dev, found[dev]) for dev in CHECKED))
    except (OSError, SaturationError, ValueError, KeyError) as error:
        print("FAIL: saturation check could not run: %s" % error)
        return 1
    return 0 if healthy else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
