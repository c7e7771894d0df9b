broken deck for the model bench's error check
.include @header@
.include @circuit@
.include @fixture@
XBAD a 0 no_such_subcircuit
.control
tran 1n 10n
.endc
.end
