# Drawing the blocks in make and in CI

## A script that stops early

`klayout -zz -r` exits 0 when a layout script stops before it writes its GDS, for example when
KLAYOUT_PATH does not lead to the kit's PCell library and the first PCell comes back empty. With
KLAYOUT_PATH empty, every script ended with status 0 and wrote nothing, so `make layout` would
have passed over a stale GDS. `make layout` now removes each GDS before its script runs and
fails when the script leaves none behind.

## Two drawings at once

In the CI run of commit 5f91e99 the divider's divider_pg_tap fault was not judged: its copy's
`make layout` stopped in the kit's PCell library with "No such file or directory:
'/tmp/NoFillerStack_code_pre.py'". The library writes a preprocessed module to the temporary
folder when it loads and removes it afterwards, and with eight configurations side by side two
fault copies drew at the same moment and removed each other's file. `make layout` now draws
with TMPDIR set to the tree's own build/tmp. Three copies of the tree drawing at once then ran
clean, and in the CI runs of 0a0f17e and e77b29a every fault was judged and caught.
