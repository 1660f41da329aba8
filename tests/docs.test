# reStructuredText of the design notes, parsed by docutils

# Every message of level 2 (warning) or above is printed as FILE:LINE: TYPE
# text, one to a line. The last line counts the files, so that a checker that
# stops early cannot pass, and a crash exits with a traceback.
set docsChecker {
import io
import sys
from docutils.core import publish_doctree
from docutils.readers.standalone import Reader

class CollectingReader(Reader):
    def __init__(self, messages):
        super().__init__()
        self.messages = messages

    def new_document(self):
        document = super().new_document()
        document.reporter.attach_observer(self.messages.append)
        return document

settings = {"report_level": 2, "halt_level": 5, "warning_stream": io.StringIO()}
for path in sys.argv[1:]:
    messages = []
    with open(path, encoding="utf-8") as source:
        text = source.read()
    publish_doctree(text, source_path=path, reader=CollectingReader(messages),
                    settings_overrides=settings)
    for message in messages:
        if message["level"] < 2:
            continue
        line = message.get("line") or "unknown line"
        summary = " ".join(message.children[0].astext().split()) if message.children else ""
        print(f"{message.get('source') or path}:{line}: {message['type']} {summary}")
print(f"checked {len(sys.argv) - 1} files")
}

# first Python that imports docutils
proc docsPython {{candidates {python3 /usr/bin/python3}}} {
    set tried {}
    foreach candidate $candidates {
        set command [auto_execok $candidate]
        if {$command eq ""} {
            lappend tried "$candidate (not found)"
            continue
        }
        if {[catch {exec {*}$command -c "import docutils" 2>@1} message]} {
            lappend tried "$candidate ([lindex [split [string trim $message] \n] end])"
            continue
        }
        return $command
    }
    error "no Python with docutils, tried [join $tried {, }]: install python3-docutils (make deps)"
}

# docutils messages, raised as an error
proc docsCheck {files} {
    set python [docsPython]
    if {[catch {exec {*}$python -c $::docsChecker {*}$files 2>@1} output]} {
        error "the docutils check did not finish: $output"
    }
    set lines [split [string trim $output] \n]
    if {[lindex $lines end] ne "checked [llength $files] files"} {
        error "the docutils check did not finish: $output"
    }
    set messages [join [lrange $lines 0 end-1] \n]
    if {$messages ne ""} {
        error $messages
    }
    return $messages
}

test docs-python-1 {no Python with docutils is an error, never a skip} -body {
    docsPython {/nonexistent/python3}
} -returnCodes error -result "no Python with docutils, tried /nonexistent/python3 (not found): install python3-docutils (make deps)"

test docs-parse-1 {every design note parses without a warning} -body {
    set files [lsort [glob -directory [file join [file dirname $here] doc] *.rst]]
    docsCheck $files
} -result {}

test docs-parse-2 {a malformed simple table fails with its file and line} -body {
    docsCheck [list [file join $here cases docs_bad_table.rst]]
} -returnCodes error -match glob -result "*docs_bad_table.rst:10: ERROR Malformed table. Text in column margin in table line 5."

test docs-parse-3 {warnings and messages of the transforms fail too} -body {
    set path [writeText [scratch docs_messages]/note.rst "Heading\n=====\n\nSee `nowhere`_.\n"]
    docsCheck [list $path]
} -returnCodes error -match glob -result "*note.rst:2: WARNING Title underline too short.*\n*note.rst:4: ERROR Unknown target name: \"nowhere\"."
