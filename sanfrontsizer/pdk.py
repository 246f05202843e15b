import os
import re
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")


class PdkError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set")
    name = os.environ.get("PDK", "sky130A")
    path = Path(root) / name
    if not path.is_dir():
        raise PdkError(f"PDK {name}: no kit at {path}")
    return path


def combined_library():
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise PdkError(f"combined model library missing: {path}")
    return path


def model_header(corner="tt", res="typical", cap="typical"):
    """The .param and .include lines of one section of the combined library.

    ngspice 45 parses `.lib ... tt` of the whole file in about 7 s; the same
    section written out as includes loads in a fraction of a second.
    """
    for name, value in (("res", res), ("cap", cap)):
        if value not in ("typical", "low", "high"):
            raise PdkError(f"unknown {name} corner {value!r}, expected typical, low or high")
    if (res == "typical") != (cap == "typical"):
        raise PdkError("res and cap are either both typical or both low/high")
    if corner not in CORNERS:
        raise PdkError(f"unknown process corner {corner!r}, expected one of {', '.join(CORNERS)}")
    library = combined_library()
    lines = library.read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        if re.fullmatch(rf"\.lib\s+{corner}\s*", line.strip()):
            start = number + 1
            break
    if start is None:
        raise PdkError(f"section {corner} not found in {library}")
    header = [f"* models: section {corner} of {library}"]
    for line in lines[start:]:
        text = line.strip()
        if text.startswith(".endl"):
            return "\n".join(header) + "\n"
        if text.startswith(".include"):
            name = text.split(None, 1)[1].strip().strip('"')
            name = name.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
            if res != "typical":
                name = name.replace("parameters_res_nom", f"parameters_res_{res}").replace("parameters_cap_nom", f"parameters_cap_{cap}")
            target = library.parent / name
            if not target.is_file():
                raise PdkError(f"model file missing: {target}")
            header.append(f'.include "{target}"')
        elif text.startswith(".param"):
            header.append(text)
    raise PdkError(f"section {corner} of {library} has no .endl")


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
