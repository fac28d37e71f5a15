# Sense lines while precharge is off

The sense lines (rbl, rblb) of each bit float from the rising edge until precharge is back on, in writes and
idle cycles as well as in reads. The precharge and select edges couple them up to 77 mV above vdd at tt. While
se is low, the sense amplifier holds sense and sense_b at vdd through its reset devices and its tail is off,
and the hold latch changes only through le, which rises in reads alone. The float therefore reaches neither
latch, and the run below shows it.

The run is the macro bench at tt, 1.8 V, 27 C with the final control design, before the macro took in the drawn slice (schematic
leaves with estimated wire loads), from a copy of the deck that also writes the sense amplifier nodes, pch_b, le
and the sense lines of all four bits. It was made with `signoff sim CONFIG macro --corner tt --at temp=27 -j 1`,
where CONFIG is signoff/girb.toml with the macro deck replaced by the copy, and the waveforms were read by a short
script. The copy, the configuration and the script were scratch files and are not kept in the project. The
bench's own figures are those of the plain deck (128 bits, 3.542 pJ, 2.096 ns, no stray dout transition).

| Figure, each of the four bits alike | Value |
|---|---|
| Sense line peak (rbl or rblb), reached 0.58 ns after the edge of the first read after the writes | 1.8775 V, 77.5 mV above vdd |
| Sense line peak outside read cycles | 1.8774 V |
| rbl against rblb while floating outside reads | at most 11.0 mV |
| rbl against rblb when precharge turns off in a read | under 0.01 mV |
| sense and sense_b outside read cycles | within 0.5 mV of vdd, never apart |
| Hold latch nodes outside read cycles | within 8.1 uV of their rails, no crossing of vdd/2 |
| Hold latch transitions over the 64 cycles | 32, all in reads (every read flips dout) |

No sense amplifier or hold latch moves because of the float, so the sense lines stay floating outside reads.
The 11 mV that the writes leave between rbl and rblb is equalised away in the low phase before the next read.
