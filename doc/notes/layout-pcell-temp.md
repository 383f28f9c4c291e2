# Comparator layout: kit PCells collide in a shared temporary folder

## 1 Failure

Two clean-clone CI runs started at the same moment on one machine both
stopped in `make all`, while layout/comparator.py imported the kit's PCell
library: "module 'sg13g2_pycell_lib.ihp.via_stack_code' has no attribute
'via_stack'". The same script run alone built the cell.

## 2 Cause

The kit's PCell library preprocesses some of its modules into the
temporary folder under fixed names (via_stack_code_pre.py and others),
imports them and deletes them. Two imports at the same time read each
other's half-written or deleted files.

## 3 Fix

The layout rule runs the script with TMPDIR set to a folder of its own
under build/layout, so each build's preprocessed modules stay apart. The
layout itself is unchanged.
