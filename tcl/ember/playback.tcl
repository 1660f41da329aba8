namespace eval ::ember::playback {}
