Design notes
============

Each entry is a design failure met while the stage was built, with its cause and its fix.
Figures name the run that made them.

