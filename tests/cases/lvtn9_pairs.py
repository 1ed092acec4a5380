"""lvtn and hvtp pairs around the lvtn.9 limit"""
import sys

import klayout.db as db

LVTN = (125, 44)
HVTP = (78, 44)

# name: lvtn box, hvtp box (nm), verdict
CASES = {
    "side_0375": ((0, 0, 1000, 1000), (1375, 0, 2375, 1000), "fail"),
    "side_0380": ((0, 0, 1000, 1000), (1380, 0, 2380, 1000), "pass"),
    "side_0375_hvtp_first": ((1375, 0, 2375, 1000), (0, 0, 1000, 1000), "fail"),
    "side_0380_hvtp_first": ((1380, 0, 2380, 1000), (0, 0, 1000, 1000), "pass"),
    "below_0375": ((0, 1375, 1000, 2375), (0, 0, 1000, 1000), "fail"),
    "below_0380": ((0, 1380, 1000, 2380), (0, 0, 1000, 1000), "pass"),
    # The osa corner: lvtn inset 0.29 um from the edge, ending 0.25 um below hvtp
    "corner_0379": ((0, 0, 1000, 1000), (1285, 1250, 2285, 2250), "fail"),
    "corner_0383": ((0, 0, 1000, 1000), (1290, 1250, 2290, 2250), "pass"),
    "touching": ((0, 0, 1000, 1000), (1000, 0, 2000, 1000), "fail"),
    "overlap": ((0, 0, 1000, 1000), (500, 0, 1500, 1000), "fail"),
    "inside": ((0, 0, 3000, 3000), (1000, 1000, 2000, 2000), "fail"),
    "no_hvtp": ((0, 0, 1000, 1000), None, "fail"),
    "no_lvtn": (None, (0, 0, 1000, 1000), "fail"),
}


def write(name, lvtn, hvtp, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in ((LVTN, lvtn), (HVTP, hvtp)):
        if box is not None:
            cell.shapes(layout.layer(*layer)).insert(db.Box(*box))

    # Keep a shape on another layer so that no case is an empty layout
    cell.shapes(layout.layer(64, 20)).insert(db.Box(-1000, -1000, 4000, 4000))
    layout.write(f"{folder}/{name}.gds")


def write_two_tops(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, gap in (("far", 4000), ("near", 100)):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*LVTN)).insert(db.Box(0, 0, 1000, 1000))
        cell.shapes(layout.layer(*HVTP)).insert(db.Box(1000 + gap, 0, 2000 + gap, 1000))
    layout.write(f"{folder}/two_tops.gds")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: lvtn9_pairs.py FOLDER")

    # Print each case with the verdict that lvtn.9 must give, and a pattern of
    # the check's output that gives the reason
    for name, (lvtn, hvtp, verdict) in CASES.items():
        write(name, lvtn, hvtp, sys.argv[1])
        if lvtn is None:
            reason = "has no lvtn"
        elif hvtp is None:
            reason = "has no hvtp"
        else:
            reason = "hvtp, 0 lvtn.9 errors" if verdict == "pass" else "hvtp, [1-9][0-9]* lvtn.9 errors"
        print(name, verdict, reason)

    # A layout with two top cells, one of them clean, is not judged by half
    write_two_tops(sys.argv[1])
    print("two_tops", "fail", "multiple top cells")


if __name__ == "__main__":
    main()
