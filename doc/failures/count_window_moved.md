# The count bench lost its window when short_window was synchronised

Once short_window passed a synchroniser of its own, vt_ctrl opened its first free-running window two reference cycles later. In the test-mode setup of the count bench the window then ran from about 155 to 355 ns, and count_valid rose near 430 ns (Icarus run of vt_ctrl with the bench's reference and reset). The bench stopped at 420 ns, so the whole `signoff run` at commit c0942a3 found no count_valid and count failed at every corner.

## Fix

The bench now runs to 450 ns and reads the tank's frequency over the same 500 cycles from 150 ns, inside the new window. The whole run at commit 0c0939e gave count errors of 0.09 to 0.55 counts over the five corners.
