# Array faults stopped by the resistance report

After the array script learnt to print each string's contacts, metal and total, `signoff run signoff/ladder.toml` failed both planted layout faults: their build (`make layout`) ended in a KeyError before the GDS was written, and a fault whose build fails is no catch. The contact count looked up each unit's width by its cell name, and the faults draw their units through cells of their own names (rppd_narrow, rppd_slim).

The contact count now takes a unit's width from its kind (rf or rc), which is the width that the plan places, whatever cell draws it. Both faults then build again, and the report prints the same totals as before for the unpatched array.
