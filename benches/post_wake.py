#!/usr/bin/env python3
# Wake bench figures; the array sleeps first from the checkerboard that the deck's operating point holds

import gen_decks
import measure

with measure.reported_failures("post_wake"):
    vdd = measure.supply()
    table = measure.open_table("wake.dat")
    measure.print_figures(measure.wake_figures(table, vdd, dict(enumerate(gen_decks.CHECKERBOARD))))
    measure.print_figures(measure.wake_supply_figures(table, vdd))
