* IBIAS from a supply of its own

* 5 V behind 1 Mohm, so the bias current is never VDDA current
vibsup ibsup 0 5
iibias ibsup ibias 100u
ribias ibsup ibias 1meg
