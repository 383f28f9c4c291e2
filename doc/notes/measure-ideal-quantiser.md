# Spectral figures of an ideal quantiser

## 1 Method

The sine figures come from scripts/measure.tcl. Records that are not coherent use a 4-term Blackman-Harris window with the main lobes of DC and the fundamental (4 bins each side) excluded. The fundamental is the sum over its lobe, and every other component (a folded harmonic or any spur) is the sum over its own lobe. The noise and distortion outside the excluded lobes are scaled by N/2 over the number of bins counted, on the assumption that the excluded bins hold the average density. The 7 cycles in 32 samples record is coherent and uses no window.

## 2 Ideal 10-bit quantiser at 21.00 kHz over 1024 samples

At 21.00 kHz and 100 kS/s the samples repeat every 100, so the quantisation error of a noiseless quantiser is a set of discrete lines rather than a floor. The windowed method was run on a -1 dBFS tone at 32 phases spread evenly over one period, with no noise added. Every phase misses the 72 dB of the specification's model SFDR stretch row.

The figures of that sweep are listed below.

| Figure | Lowest | Highest |
|---|---|---|
| SFDR | 67.2 dB | 70.7 dB |
| SNDR | 60.4 dB | 63.1 dB |

The stretch row can therefore only be judged on a model whose comparator noise (a .noise estimate) stays on in the spectrum, where it acts as dither. A noiseless model run says nothing about the stretch row.

## 3 Scaling of discrete tones

The scaling for excluded bins treats a discrete tone in the counted bins like noise, so a record limited by one harmonic reads its SNDR low. Over 128 samples, 51 of the 64 bins are counted and the SNDR reads 0.99 dB below the harmonic's level (a -65 dBc third harmonic gives SFDR 65.0 dB and SNDR 64.0 dB). Over 1024 samples the offset is 0.12 dB. The error is on the safe side and leaves SFDR unchanged.

## 4 Coherent 7/32 record

The ideal 10-bit quantiser on the 32-sample test record (-1 dBFS, phase of 1/64 of a cycle, so no sample sits at zero) gives an SNDR of 62.945 dB, both from the spectrum and from a time-domain fit against the known tone. This is 2 dB above the 60.96 dB of a long record, because 32 samples give only 32 values of the quantisation error.
