* Junction geometry

* Each fin gets the fin pitch of diffusion width and half a gate pitch of
* diffusion length on each side of the gate.
.param fin_pitch=27n diffusion_length=27n
.func junction_area(nfin) {nfin*fin_pitch*diffusion_length}
.func junction_perimeter(nfin) {2*(nfin*fin_pitch+diffusion_length)}
