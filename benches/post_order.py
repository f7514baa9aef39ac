#!/usr/bin/env python3
# Precharge order bench figures

import measure

with measure.reported_failures("post_order"):
    vdd = measure.supply()
    table = measure.open_table("order.dat")
    measure.print_figures(measure.order_figures(table, vdd))
