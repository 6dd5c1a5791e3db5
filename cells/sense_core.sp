* sense core: bias, bitline isolation, preamplifier and sense latch, the drawn cell
.subckt sense_core INP INN IBIAS PAE SAE PRE_B OUTP OUTN VDD VSS
xbias IBIAS VBN VDD VSS bias
xiso INP INN PAIRP PAIRN SAE ISO SAED VDD VSS isolation
xpre PAIRP PAIRN PREP PREN VBN PAE PRE_B VDD VSS preamp
xlatch PREP PREN SAED OUTP OUTN VDD VSS sense_latch
.ends sense_core
