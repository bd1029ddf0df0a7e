*ng_script
* outer script for the key tests
source inner.sp
