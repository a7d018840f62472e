Deck whose control block calls an analysis on a missing source
r1 a 0 1k
v1 a 0 1
.control
dc vnone 0 1 0.1
.endc
.end
