# Offset row read from a signed offset

The first buffer bench printed VOUT - INP as offset_mv. The offset rows have a maximum only (4.7 mV, and 2.3 mV as a stretch), so a negative offset of any size would meet them, and the nominal offset at every corner is negative (-0.15 to -0.30 mV). signoff fails a figure that meets a lone maximum only by being negative, so the row could not be judged.

The bench now prints the signed value as signed_offset_mv, for the records, and its magnitude as offset_mv, which the rows judge (runs/buffer_offset.md).
