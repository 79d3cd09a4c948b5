* FoyRMS port drives and output load
* IIN: Norton source with the sensed converter's 20 Mohm || 2 pF, VIIN reads the applied current
RIIN IINS 0 20meg
CIIN IINS 0 2p
VIINA IINS IIN 0
* I0: 5 uA reference with 10 Mohm || 1 pF
RI0 I0S 0 10meg
CI0 I0S 0 1p
VI0A I0S I0 0
* EN and CREST: 1 kohm sources, CREST at VDD in crest mode
REN ENS EN 1k
RCR CRS CREST 1k
* IRMS: next stage's diode-connected PMOS with 1 pF, VOUT reads the output current
VOUT IRMS IRMSL 0
XLOAD IRMSL IRMSL VLOAD VLOAD sg13_hv_pmos w=20u l=2u ng=2 as=6.8e-12 ad=6.8e-12 ps=41.36u pd=41.36u
CLOAD IRMSL 0 1p
