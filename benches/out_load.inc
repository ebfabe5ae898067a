* Output load

rload outp outn 1k
cloadp outp 0 0.5p
cloadn outn 0 0.5p
