Design notes
============

Each entry records a design failure met while building the converter, its cause and the fix.
