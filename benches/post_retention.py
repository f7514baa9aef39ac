#!/usr/bin/env python3
# Hold SNM from the butterfly sweep

import measure

with measure.reported_failures("post_retention"):
    table = measure.open_table("butterfly.dat")
    measure.print_figures(measure.hold_snm_figures(table))
