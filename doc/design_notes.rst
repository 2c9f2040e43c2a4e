====================
VICDAC design notes
====================

Each entry is a design failure met while building the channel, with its cause
and the fix. Figures name the run that showed them.

1 Schematic entry
=================

