* GAIN CODE
* The branch enables follow one parameter as seiga_ctrl decodes gain in receive mode (1, 2 and 4
* on branches 1, 2 and 3, all four from 8). A deck steps it with alterparam code=N and reset.
.param code=8
.param en0v={code >= 8 ? 1 : 0}
.param en1v={code >= 8 ? 1 : code - 2 * floor(code / 2)}
.param en2v={code >= 8 ? 1 : floor(code / 2) - 2 * floor(code / 4)}
.param en3v={code >= 8 ? 1 : floor(code / 4)}

Ven0 en0 0 {en0v * vdd}
Ven1 en1 0 {en1v * vdd}
Ven2 en2 0 {en2v * vdd}
Ven3 en3 0 {en3v * vdd}
