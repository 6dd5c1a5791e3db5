* sense core: bias, preamplifier and sense latch, the cell that is drawn
.subckt sense_core INP INN IBIAS PAE SAE OUTP OUTN VDD VSS
xbias IBIAS VBN VDD VSS bias
xpre INP INN PREP PREN VBN PAE VDD VSS preamp
xlatch PREP PREN SAE OUTP OUTN VDD VSS sense_latch

* wire estimates, dropped once the core is drawn
cwire_vbn VBN VSS 2f
cwire_prep PREP VSS 1f
cwire_pren PREN VSS 1f
cwire_outp OUTP VSS 1f
cwire_outn OUTN VSS 1f
.ends sense_core
