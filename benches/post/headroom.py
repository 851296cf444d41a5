# ----------------------------------------------------------------------------
# headroom.py    Saturation margins from the headroom bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tools import rfmeasure as rf

STACK = ["vds_m1", "vdsat_m1", "vds_m2", "vdsat_m2", "vds_feed", "vdsat_feed", "x_volts",
         "vds_m5", "vdsat_m5"]
ENDS = ["vds_m1", "vdsat_m1", "vds_feed", "vdsat_feed", "x_volts"]


def main(folder):
    trimmed = rf.read_values(folder / "headroom.txt", STACK)
    stack = [(trimmed["vds_m1"], trimmed["vdsat_m1"]), (trimmed["vds_m2"], trimmed["vdsat_m2"])]
    print(f"margin_mv = {rf.vds_margin_mv(stack):.2f}")
    print(f"m1_margin_mv = {rf.vds_margin_mv(stack[:1]):.2f}")
    print(f"m2_margin_mv = {rf.vds_margin_mv(stack[1:]):.2f}")
    print(f"x_mv = {1000 * trimmed['x_volts']:.1f}")
    print(f"m5_margin_mv = {rf.vds_margin_mv([(trimmed['vds_m5'], trimmed['vdsat_m5'])]):.2f}")
    print(f"m5_vds_mv = {1000 * trimmed['vds_m5']:.1f}")
    print(f"m5_vdsat_mv = {1000 * trimmed['vdsat_m5']:.1f}")

    # The feed is judged at the trimmed code and both ends of the range
    feed = [(trimmed["vds_feed"], trimmed["vdsat_feed"])]
    for code in (0, 15):
        end = rf.read_values(folder / f"headroom_code{code}.txt", ENDS)
        feed.append((end["vds_feed"], end["vdsat_feed"]))
        print(f"feed_margin_code{code}_mv = {rf.vds_margin_mv([(end['vds_feed'], end['vdsat_feed'])]):.2f}")
        print(f"m1_margin_code{code}_mv = {rf.vds_margin_mv([(end['vds_m1'], end['vdsat_m1'])]):.2f}")
        print(f"x_code{code}_mv = {1000 * end['x_volts']:.1f}")
    print(f"feed_margin_mv = {rf.vds_margin_mv(feed):.2f}")


if __name__ == "__main__":
    main(Path(os.environ["SIGNOFF_DIR"]))
