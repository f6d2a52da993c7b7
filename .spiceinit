set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
