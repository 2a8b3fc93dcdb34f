import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tutla import channel  # noqa: E402

NETLIST = ROOT / "channel/channel.sp"


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the cable ladder to the target line and write its netlist")
    parser.add_argument("--out", type=Path, default=NETLIST)
    args = parser.parse_args(argv)

    line, ladder = channel.design()
    args.out.write_text(channel.netlist(line, ladder))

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
