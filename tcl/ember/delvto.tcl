namespace eval ::ember::delvto {}
