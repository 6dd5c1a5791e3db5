* sense core: bias, preamplifier and sense latch, the drawn cell
.subckt sense_core INP INN IBIAS PAE SAE OUTP OUTN VDD VSS
xbias IBIAS VBN VDD VSS bias
xpre INP INN PREP PREN VBN PAE VDD VSS preamp
xlatch PREP PREN SAE OUTP OUTN VDD VSS sense_latch
.ends sense_core
