* Empty model library, so that the loss tests run ngspice on their own small decks only
.lib tt
.endl tt
