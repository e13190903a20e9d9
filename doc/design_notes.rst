Design notes
============

Each entry is a failure met while designing kusolar, with its cause and its fix. Figures name the
run that gave them.

