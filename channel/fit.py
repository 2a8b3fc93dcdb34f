import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tutla import channel  # noqa: E402

NETLIST = ROOT / "channel/channel.sp"


def terminated():
    """The channel with its far-end legs to the centre tap through rterm, for the calibration's other lines.

    ngspice takes no zero resistance, so a short is written as rterm=1m.
    """
    number = channel.number
    return "\n".join([
        "* the same channel with rterm a leg at the far end (rterm=1m for a short), for the calibration's line cases",
        ".subckt channel_term np nn fp fn rterm=50",
        f"cnp np 0 {number(channel.PAD_FARAD)}", f"cnn nn 0 {number(channel.PAD_FARAD)}",
        "xcable np nn fp fn channel_cable",
        f"cfp fp 0 {number(channel.PAD_FARAD)}", f"cfn fn 0 {number(channel.PAD_FARAD)}",
        "rfp fp tap {rterm}", "rfn fn tap {rterm}",
        f"ctap tap 0 {number(channel.TAP_FARAD)}", ".ends", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the cable ladder to the target line and write its netlist")
    parser.add_argument("--out", type=Path, default=NETLIST)
    args = parser.parse_args(argv)

    line, ladder = channel.design()
    args.out.write_text(channel.netlist(line, ladder) + "\n" + terminated())

    s = 2j * math.pi * channel.LOSS_HZ
    print(f"skin_ohm_per_root_hz = {line.skin:.6g}")
    print(f"target_loss_db_8g = {float(channel.insertion_loss_db(line.abcd(s))):.4f}")
    print(f"ladder_loss_db_8g = {float(channel.insertion_loss_db(ladder.abcd(s))):.4f}")
    print(f"section: {ladder.sections} a leg, T line {ladder.delay / ladder.sections * 1e12:.2f} ps, values per section")
    for arm, branch, first, second in channel.section_table(ladder):
        print(f"  {arm:6s} {branch:28s} {first:>16s} {second:>14s}")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
