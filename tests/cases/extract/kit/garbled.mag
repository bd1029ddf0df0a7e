magic
tech sky130A
use leaf
<< end >>
