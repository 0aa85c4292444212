# First DRC run of the polyphase filter

The first whole run of `signoff/ppf.toml` passed LVS and the rejection row but failed DRC in both decks.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| m1.4, m1.5 (met1 enclosure of mcon) | the four VSS pads beyond the VB ring | the metal 1 strip started at the edge of the mcon box, so the cuts had no metal 1 around them | the strip is drawn 0.1 um wider than the mcon box on every side |
| m4.2, m4.5ab (met4 spacing) | above each column of the input capacitor arrays | the generator joins the top plates of a column with a 0.52 um neck of metal 4 that stands 1 um above the plate, and the tab to the in_p/in_n strap started above the plate, leaving 0.2 um notches beside the neck | each tab is centred on the neck and starts 0.6 um inside the plate |

After both fixes Magic and KLayout report no errors and LVS still matches.
