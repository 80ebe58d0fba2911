"""The review points of issue 15: fixed (slew, load) points on named arcs where a review
draw found OpenSTA's interpolation of the written tables outside the point bound, added
to the fixed-fraction points of their arc (offgrid.arc_points) and checked at every
corner sign-off runs, on the pair and on each group of it the way every point is.

The key is the full cell name (library__cell) and the related pin, so a point of hd's
inv_8 is never run on hdll's; each point is verified strictly off the table's own grid
(offgrid.review_points) like the fixed fractions.
"""
from __future__ import annotations

from typing import NamedTuple


class ReviewPoint(NamedTuple):
    slew_ns: float
    load_pf: float
    found: str          # where the review found it (its corners, its `when` group)


# issue 15: "a review draw of unseen points (random, its own seed, an independent deck
# and Magic extraction) on the committed hd tt and epSS samples", and the same on hdll
REVIEW_POINTS: dict[tuple[str, str], tuple[ReviewPoint, ...]] = {
    ("sky130_fd_sc_hd__nand3_1", "A"): (
        ReviewPoint(0.9614, 0.00221, "hd tt"),),
    ("sky130_fd_sc_hd__inv_8", "A"): (
        ReviewPoint(0.8223, 0.00385, "hd tt and epSS"),
        ReviewPoint(0.8069, 0.57649, "hd tt and epSS")),
    ("sky130_fd_sc_hd__a21oi_1", "B1"): (
        ReviewPoint(0.7548, 0.00395, "hd tt"),
        ReviewPoint(0.9348, 0.00845, "hd tt and epSS")),
    ("sky130_fd_sc_hdll__inv_8", "A"): (
        ReviewPoint(0.3937, 0.03532, "hdll"),
        ReviewPoint(1.2168, 0.44505, "hdll"),
        ReviewPoint(0.8930, 0.25895, "hdll")),
    ("sky130_fd_sc_hdll__a21oi_1", "B1"): (
        ReviewPoint(0.7936, 0.00136, "hdll, its group when (!A1&!A2)"),),
    ("sky130_fd_sc_hdll__o22ai_1", "B1"): (
        ReviewPoint(1.0264, 0.00125, "hdll, its group when (A1&A2&!B2)"),),
}
