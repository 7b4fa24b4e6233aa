Guard ring metal at corners and seams
=====================================

The first drawing asked the kit's generator for contacts and metal1 on all four sides of the guard rings of the pair wells and of the resistor array.
Where the side contacts met those of the top and bottom, the corners broke the contact spacing and metal1 width rules: KLayout reported 64 ct.2 and 72 m1.1 errors and Magic the same places under mcon.2 and met1.1 (``signoff run signoff/vi_core.toml --only drc,lvs,pex``).
The four cascodes were abutted into one avdd well, and the ring metal of each cell stops 25 nm short of its edge, so every seam left a 0.05 um notch (6 errors of m1.2).

The pair rings now have contacts on 70 % of their sides, centred, and the resistor ring on 70 % of its short sides only, which keeps the corners clear.
A continuous metal1 line covers the top and bottom of the cascode rings across the seams.
The core then passed both decks with no error.
