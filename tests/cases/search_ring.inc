* ----------------------------------------------------------------------------
* search_ring.inc  stand-in ring node for the search script tests
* ----------------------------------------------------------------------------

* A1 from the deck's parameters
.subckt ring_node out
ba1  a1  0    v = 0.45 + 0.5 * u(tstop - time) * sin(2 * pi * (fring * time + foffset * tau * (1 - exp(-time / tau)) + 0.5 * chirp * time * time))
r1   a1  out  1k
.ends

xdut   node  ring_node
rnode  node  0  1k
