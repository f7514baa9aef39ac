#!/usr/bin/env python3
# Function bench figures

import measure

with measure.reported_failures("post_function"):
    vdd = measure.supply()
    table = measure.open_table("function.dat")
    measure.print_figures(measure.function_figures(table, vdd))
