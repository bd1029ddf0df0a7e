*ng_script
* compatibility reset of the copied project
