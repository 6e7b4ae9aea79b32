import re
from pathlib import Path

from quill_sizer import block as blocks
from quill_sizer import corners, ngspice

LIMITS = Path("signoff/detector.limits.toml")
FOLDER = Path("build/finger-width")

# One nfet_01v8_lvt near threshold, drawn three ways against the table's single 1 um finger
LENGTH, VGS, VDS = 1.37, 0.512, 0.437
DRAWINGS = [("one finger of 1 um", "w=1 m=1", 1.0), ("one finger of 1.1 um", "w=1.1 m=1", 1.1),
            ("three fingers as m", "w=1 m=3", 3.0), ("three fingers as nf", "w=3 nf=3", 3.0)]


def current(corner, pdk, folder, model, drawing, sign=1, vgs=VGS, vds=VDS, length=LENGTH):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(corners.header(corner, pdk))
    deck = "\n".join(["* finger width", ".include header.sp", f"vg g 0 {sign * vgs:g}", f"vd d 0 {sign * vds:g}",
                      f"xd d g 0 0 sky130_fd_pr__{model} l={length:g} {drawing}", ".control", "op",
                      f"print @m.xd.msky130_fd_pr__{model}[id]", ".endc", ".end", ""])
    log = ngspice.run(deck, folder)
    return float(re.search(r"\[id\] = (\S+)$", log, re.MULTILINE).group(1))


def main():
    pdk = blocks.kit_path("sky130")
    print(f"nfet_01v8_lvt at L {LENGTH:g} um, VGS {VGS:g} V, VDS {VDS:g} V: current per um against one 1 um finger")
    for corner_name in ("tt_room", "ff_hot", "ss_cold"):
        corner = corners.select(LIMITS, corner_name)
        reference = None
        for label, drawing, width in DRAWINGS:
            per_um = current(corner, pdk, FOLDER / corner_name / label.replace(" ", "_"), "nfet_01v8_lvt",
                             drawing) / width
            reference = reference or per_um
            print(f"  {corner_name:<9}{label:<24}{(per_um / reference - 1) * 100:+.2f}%")

    corner = corners.select(LIMITS, "tt_room")
    try:
        current(corner, pdk, FOLDER / "pfet_nf4", "pfet_01v8_lvt", "w=4 nf=4", -1, 0.6, 0.6, 0.71)
        print("pfet_01v8_lvt, four 1 um fingers as nf at L 0.71 um: ran")
    except ngspice.SpiceError as error:
        log = (FOLDER / "pfet_nf4" / "deck.log").read_text()
        fatal = re.search(r"^Fatal: (.*)$", log, re.MULTILINE)
        print(f"pfet_01v8_lvt, four 1 um fingers as nf at L 0.71 um: {fatal.group(1) if fatal else error}")


if __name__ == "__main__":
    main()
