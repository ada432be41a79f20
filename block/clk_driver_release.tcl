# CTS moves the input of u_dclk onto its own tree and stops with ODB-0370 on a dont-touch
# instance, so the dont-touch is lifted for CTS and set again after it.
unset_dont_touch [get_cells u_dclk]
