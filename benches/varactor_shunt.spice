* A 1 GOhm shunt from every node to ground gives the kit varactor's inner
* node a DC path, so that gmin stepping no longer overflows its cosh at some
* corners. It draws at most 2 nA a node, far below every bias current here;
* in the tran decks it adds 1.2 uW to the 1.51 mW read at tt. The start-up
* decks, which read the supply current with EN low, do not include it.
.option rshunt=1e9
