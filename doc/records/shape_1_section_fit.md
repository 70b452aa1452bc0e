# Response shape, attempt 1: sections fitted alone

The capacitors of both sections were predistorted from a fit of each section alone to a
second-order response on its complex value (`python3 tools/biquad_fit.py`, tt, default code,
schematic cells of commit 0f823b3 and 5cdede3). That fit follows the phase, which carries the
loop delay, and so took out too much Q. At the default code the channel then fell 20.7, 33.9
and 44.8 dB at 2, 3 and 4 times its f-3dB, where the prototype falls 24.1, 38.2 and 48.2 dB,
3.4, 4.3 and 3.4 dB short (design review L2, failure record 12).

Result: missed at tt by more than 3 dB at 2 and 4 times f-3dB.
