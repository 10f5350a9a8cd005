# Javlo design notes

Each design failure met while building Javlo: what failed, its cause, and the fix. Newest last within a block.

## Logic: tot_counter

- **A reset in the middle of a hit converted the rest of the hit** (counter bench, case reset_mid, first run).
  Cause: the synchroniser's flops reset to 0, so for the two cycles after reset the synchronised disc looked
  low; WAIT_LOW took that for a real low, armed the counter, and the hit's remainder was converted as a rise.
  Fix: the synchroniser and the rise detector reset to 1 (disc taken as high), so only a real low sample of
  disc arms the counter after reset.
