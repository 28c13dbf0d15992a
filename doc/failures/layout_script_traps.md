# Layout scripts: generator calls and DRC on the first drawings

Each of these stopped a first drawing. All were found by `make layout` and `signoff run
signoff/BLOCK.toml`, and each fix is in the block's script.

- `magic::gencell` with the parameters in one braced list failed ("wrong # args: should be dict
  create"). The parameters must be separate words, or `{*}$list`.
- `gencell_makecell` drew broken contacts under `units microns`, because the kit's via helpers then read
  box sizes in the wrong unit. The scripts leave the units at their default while the generators run.
- A helper proc named `snap` replaced Magic's own command, which the generators call, so they placed
  nothing and LVS saw no devices. `drop` and `get` are Magic commands too, and no proc is named after
  any of them.
- The core's first DRC gave 2,448 via.5a errors. The generator's metal1 stripes are 0.23 um wide, under
  a via1, which left slivers at the via corners. A 0.26 um metal1 bar under each via strip fixed it.
- A metal1 gate landing over 3 um wide counted as large metal and needed 0.28 um of spacing. The landing
  moved to metal2.
- In mode_mirror the via3 that takes the MIM's top plate down sat 0.56 um from the metal3 bottom plate
  (capm.2b_a, capm.11). It now sits 1.36 um away.
- Tap strips whose contact stopped 0.1 um short of the strip ends failed licon.7 at some lengths,
  because Magic centres its cut array. mode_mirror stops the contact 0.15 um short. bias_ref still uses
  0.1 um, which passes at its present strip lengths.
- A mode_mirror track shared by the rows above and below a channel was drawn as two bars, and where
  their extents did not overlap nets such as rs and pk were open. One bar per net and track fixed it.
