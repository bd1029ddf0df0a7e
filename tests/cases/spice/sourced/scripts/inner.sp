*ng_script
* inner script for the key tests
echo "inner script 1"
