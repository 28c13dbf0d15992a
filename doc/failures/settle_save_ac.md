# First settling run printed no figure

The first settle_en run at tt gave no figures. Its log showed "vector sout is not available" after each
`ac` run, so the static S21 of neither mode was set, and the transient ran on for minutes regardless.

Cause: a bench slip. The deck's `save src rf_out`, meant to keep the transient's output small, also
applies to the `ac` runs before it, so the static copy's output was never stored.

Fix: the settling decks save `sout` and `ssrc` as well. Their log is read for such errors, so a deck with
this slip fails its run rather than printing a stale number.
