import os

from measure import MeasureError
import spice

HERE = os.path.dirname(os.path.abspath(__file__))
# instance: its block; the feedback div4 only, the reference's stays in transistors
BEHAVIOURAL = {"Xvco": "vco", "Xcoil_vco": "coil_vco", "Xcml": "cml_buf", "Xilfd": "ilfd",
               "Xcoil_ilfd": "coil_ilfd", "Xcoil_tx": "coil_tx", "Xilfdbuf": "ilfd_buf", "Xdiv2": "div2",
               "Xdiv5": "div5", "Xdiv4fb": "div4", "Xdrv": "drv"}


def hagli_settle():
    """hagli.spice as the subcircuit hagli_settle, each instance of BEHAVIOURAL naming BLOCK_b."""
    with open(os.path.join(spice.ROOT, "blocks", "hagli.spice")) as f:
        lines = f.read().split("\n")
    out, swapped = [], []
    for ln in lines:
        s = ln.split("$")[0].split()
        if s and s[0].lower() == ".subckt" and s[1] == "hagli":
            ln = ln.replace(" hagli ", " hagli_settle ", 1)
        elif s and s[0].lower() == ".ends":
            ln = ".ends hagli_settle"
        elif s and s[0] in BEHAVIOURAL:
            if s[-1] != BEHAVIOURAL[s[0]]:
                raise MeasureError(f"hagli.spice: {s[0]} is a {s[-1]}, not a {BEHAVIOURAL[s[0]]}")
            ln = " ".join(s[:-1] + [s[-1] + "_b"])
            swapped.append(s[0])
        out.append(ln)
    missing = sorted(set(BEHAVIOURAL) - set(swapped))
    if missing or len(swapped) != len(BEHAVIOURAL):
        raise MeasureError(f"hagli.spice: instances {', '.join(missing) or 'repeated'} not "
                           "swapped once each")
    return "\n".join(out) + "\n"


def deck(name, folder, params):
    """benches/loop/NAME.sp with the corner header, the transistor cells, behav.spice and
    hagli_settle (written into folder) as its includes, and its .param defaults overridden."""
    path = os.path.join(folder, "hagli_settle.spice")
    with open(path, "w") as f:
        f.write(hagli_settle())
    with open(os.path.join(HERE, name + ".sp")) as f:
        text = f.read()
    if "* INCLUDES" not in text:
        raise MeasureError(f"benches/loop/{name}.sp has no '* INCLUDES' line")
    inc = [f".include {spice.env('SIGNOFF_HEADER')}", f".include {spice.env('SIGNOFF_NETLIST')}",
           f".include {HERE}/behav.spice", f".include {path}"]
    text = text.replace("* INCLUDES", "\n".join(inc), 1)
    if "* KIT CELLS" in text:
        text = text.replace("* KIT CELLS", spice.kit_cells(), 1)
    over = "\n".join(f".param {k}={v}" for k, v in params.items())
    return spice.before_end(text, over, f"benches/loop/{name}.sp")
