.control
let x = 1
* paste no_such_piece.ctl
.endc
