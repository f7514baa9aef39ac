#!/usr/bin/env python3
# Read access figures

import measure

with measure.reported_failures("post_read_access"):
    vdd = measure.supply()
    table = measure.open_table("read_access.dat")
    measure.print_figures(measure.read_access_figures(table, vdd))
    measure.print_figures([("vddp_droop_pct", measure.periphery_droop(table, vdd))])
