#!/usr/bin/env python3
# Wake bench figures

import measure

with measure.reported_failures("post_wake"):
    vdd = measure.supply()
    table = measure.open_table("wake.dat")
    measure.print_figures(measure.wake_figures(table, vdd))
