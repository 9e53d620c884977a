# Ring divider layout: implant and npc rules of the KLayout deck

The first redrawn block was clean in Magic but failed the KLayout deck in
`signoff run signoff/ringdiv.toml --only drc,lvs` with 127 implant and 5 npc
errors. Neighbouring islands 0.3 um apart each had their own nsdm or psdm box
0.125 um beyond the diffusion, which leaves 0.05 um between boxes where the
deck asks 0.38 um (nsdm.1, psdm.1). The header's npc strip was 0.2 um wide
(npc.1 asks 0.27 um), and the npc boxes of the b input's gate contact and the
b hold's gate contact were 0.22 um apart (npc.2 asks 0.27 um).

Fix: one implant box spans each row of islands (the core's n and p rows, both
rows of a trim bank, the dummy loads' and control strip's rows), the header's
npc strip is 0.37 um wide, and the b hold slot starts 0.1 um further out.
