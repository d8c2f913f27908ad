* Oxide watch stub

.csparam stub_watch={stub_watch}

.control
let thin_oxide_max_v = stub_watch
.endc
